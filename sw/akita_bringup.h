#ifndef AKITA_BRINGUP_H
#define AKITA_BRINGUP_H

#include <stdbool.h>
#include <stdint.h>

#define AKITA_RATIO_MIN 16u
#define AKITA_RATIO_MAX 24u

/* 1500 reference cycles are 6 us at 250 MHz, above the 5 us lock time; bus transfers add to it */
#define AKITA_LOCK_WAIT_CYCLES   1500u
#define AKITA_POLL_CYCLES        8u
#define AKITA_HOLD_WAIT_CYCLES   32u
#define AKITA_CLEAR_WAIT_CYCLES  32u
#define AKITA_SETTLE_CYCLES      4u
#define AKITA_STABLE_READS       16u

enum akita_status {
    AKITA_OK = 0,
    AKITA_BAD_ARGUMENT = 1,
    AKITA_BUS_ERROR = 2,
    AKITA_WRONG_DEVICE = 3,
    AKITA_HOLD_FAILED = 4,
    AKITA_RATIO_REFUSED = 5,
    AKITA_RANGE = 6,
    AKITA_TRIM_FAILED = 7,
    AKITA_LOGIC_ERROR = 8,
    AKITA_TIMEOUT = 9,
    AKITA_UNSTABLE_READ = 10,
    AKITA_CLEAR_FAILED = 11
};

/*
 * read32 and write32 take a byte offset into the register block and return nonzero when the
 * transfer ended with a bus error. wait_ref_cycles returns after at least that many reference
 * cycles.
 */
struct akita_platform {
    void *context;
    int (*read32)(void *context, uint32_t offset, uint32_t *value);
    int (*write32)(void *context, uint32_t offset, uint32_t value);
    void (*wait_ref_cycles)(void *context, uint32_t cycles);
};

struct akita_loop {
    unsigned ratio;
    unsigned state;
    unsigned error_code;
    bool locked;
    bool lock_lost;
    unsigned band;
    unsigned fine;
    unsigned band_step;
    unsigned trim_g;
    unsigned kp;
    unsigned ki;
    uint32_t wait_cycles;
};

int akita_bringup(const struct akita_platform *platform, unsigned ratio, struct akita_loop *loop);
int akita_wait_lock(const struct akita_platform *platform, uint32_t limit_cycles, struct akita_loop *loop);
int akita_read_loop(const struct akita_platform *platform, struct akita_loop *loop);
int akita_take_lock_lost(const struct akita_platform *platform, bool *was_lost);
const char *akita_status_name(int status);

#endif
