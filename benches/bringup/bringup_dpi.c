#define _XOPEN_SOURCE 700

#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <ucontext.h>

#include "akita_bringup.h"
#include "akita_regs.h"

/*
 * the bring-up code runs on its own stack as a coroutine of the testbench. Every platform call
 * stores a request and switches back to the testbench, which performs it in simulated time and
 * passes the answer in its next call of bringup_step, because Verilator can't suspend inside a
 * DPI import.
 */

enum request_kind {
    REQUEST_NONE = 0,
    REQUEST_READ = 1,
    REQUEST_WRITE = 2,
    REQUEST_WAIT = 3,
    REQUEST_DISTURB = 4,
    REQUEST_DONE = 5
};

enum program_kind {
    PROGRAM_BRINGUP = 1,
    PROGRAM_RELOCK = 2
};

#define STACK_BYTES (256u * 1024u)
#define LOSS_WAIT_CYCLES 64u
#define LOSS_POLL_CYCLES 2u

static ucontext_t bench_context;
static ucontext_t code_context;
static char *code_stack;
static bool started;

static int program;
static unsigned program_ratio;

static int request;
static uint32_t request_offset;
static uint32_t request_data;
static uint32_t answer_data;
static int answer_error;

static unsigned reads;
static unsigned writes;
static unsigned waits;
static char report[1024];

static void hand_over(void)
{
    swapcontext(&code_context, &bench_context);
}

static int bench_read32(void *context, uint32_t offset, uint32_t *value)
{
    (void)context;
    reads++;
    request = REQUEST_READ;
    request_offset = offset;
    request_data = 0;
    hand_over();
    *value = answer_data;
    return answer_error;
}

static int bench_write32(void *context, uint32_t offset, uint32_t value)
{
    (void)context;
    writes++;
    request = REQUEST_WRITE;
    request_offset = offset;
    request_data = value;
    hand_over();
    return answer_error;
}

static void bench_wait_ref_cycles(void *context, uint32_t cycles)
{
    (void)context;
    waits++;
    request = REQUEST_WAIT;
    request_offset = 0;
    request_data = cycles;
    hand_over();
}

/* testbench hook, not part of the platform: the reference phase jumps */
static void bench_disturb(void)
{
    request = REQUEST_DISTURB;
    request_offset = 0;
    request_data = 0;
    hand_over();
}

static const struct akita_platform platform = {
    .context = NULL,
    .read32 = bench_read32,
    .write32 = bench_write32,
    .wait_ref_cycles = bench_wait_ref_cycles,
};

static size_t append_loop(size_t used, const char *prefix, int status, const struct akita_loop *loop)
{
    int count;

    count = snprintf(report + used, sizeof report - used,
                     " %sstatus %s %swait_cycles %u %sstate %u %serror_code %u %slocked %d %slock_lost %d"
                     " %sband %u %sfine %u %sband_step %u %strim_g %u %skp %u %ski %u",
                     prefix, akita_status_name(status), prefix, (unsigned)loop->wait_cycles, prefix, loop->state,
                     prefix, loop->error_code, prefix, loop->locked, prefix, loop->lock_lost, prefix, loop->band,
                     prefix, loop->fine, prefix, loop->band_step, prefix, loop->trim_g, prefix, loop->kp,
                     prefix, loop->ki);
    if (count < 0 || (size_t)count >= sizeof report - used)
        return sizeof report - 1;
    return used + (size_t)count;
}

static size_t append_value(size_t used, const char *key, const char *value)
{
    int count;

    count = snprintf(report + used, sizeof report - used, " %s %s", key, value);
    if (count < 0 || (size_t)count >= sizeof report - used)
        return sizeof report - 1;
    return used + (size_t)count;
}

static size_t append_number(size_t used, const char *key, unsigned value)
{
    char text[16];

    snprintf(text, sizeof text, "%u", value);
    return append_value(used, key, text);
}

static size_t run_bringup(size_t used)
{
    struct akita_loop loop = {0};
    bool was_lost = false;
    int status;
    int sticky_status;

    status = akita_bringup(&platform, program_ratio, &loop);
    used = append_loop(used, "", status, &loop);
    if (status != AKITA_OK)
        return used;

    sticky_status = akita_take_lock_lost(&platform, &was_lost);
    used = append_value(used, "sticky_status", akita_status_name(sticky_status));
    return append_number(used, "sticky", was_lost);
}

/* lock, lose it on a reference phase jump, relock, then read and clear the sticky bit */
static size_t run_relock(size_t used)
{
    struct akita_loop loop = {0};
    struct akita_loop relock = {0};
    bool before = false;
    bool sticky = false;
    bool lost_seen = false;
    uint32_t value = 0;
    uint32_t waited;
    int status;

    status = akita_bringup(&platform, program_ratio, &loop);
    used = append_loop(used, "", status, &loop);
    if (status != AKITA_OK)
        return used;

    status = akita_take_lock_lost(&platform, &before);
    used = append_value(used, "before_status", akita_status_name(status));
    used = append_number(used, "before", before);
    if (status != AKITA_OK)
        return used;

    bench_disturb();
    for (waited = 0; waited <= LOSS_WAIT_CYCLES && !lost_seen; waited += LOSS_POLL_CYCLES) {
        status = platform.read32(platform.context, AKITA_STATUS, &value);
        if (status != 0)
            break;
        lost_seen = (value & AKITA_STATUS_LOCK_LOST) != 0 && (value & AKITA_STATUS_LOCKED) == 0;
        if (!lost_seen)
            platform.wait_ref_cycles(platform.context, LOSS_POLL_CYCLES);
    }
    used = append_number(used, "lost_seen", lost_seen);
    used = append_number(used, "lost_wait_cycles", waited);
    if (!lost_seen)
        return used;

    status = akita_wait_lock(&platform, AKITA_LOCK_WAIT_CYCLES, &relock);
    if (status == AKITA_OK)
        status = akita_read_loop(&platform, &relock);
    used = append_loop(used, "relock_", status, &relock);
    if (status != AKITA_OK)
        return used;

    status = akita_take_lock_lost(&platform, &sticky);
    used = append_value(used, "clear_status", akita_status_name(status));
    used = append_number(used, "sticky", sticky);
    if (status != AKITA_OK)
        return used;

    status = platform.read32(platform.context, AKITA_STATUS, &value);
    used = append_number(used, "after_bus_error", status != 0);
    used = append_number(used, "after_lock_lost", (value & AKITA_STATUS_LOCK_LOST) != 0);
    return append_number(used, "after_locked", (value & AKITA_STATUS_LOCKED) != 0);
}

static void code_entry(void)
{
    size_t used;

    report[0] = '\0';
    used = 0;
    if (program == PROGRAM_RELOCK)
        used = run_relock(used);
    else
        used = run_bringup(used);
    used = append_number(used, "reads", reads);
    used = append_number(used, "writes", writes);
    append_number(used, "waits", waits);

    for (;;) {
        request = REQUEST_DONE;
        hand_over();
    }
}

void bringup_end(void)
{
    free(code_stack);
    code_stack = NULL;
    started = false;
}

int bringup_begin(int kind, int ratio)
{
    bringup_end();
    if (kind != PROGRAM_BRINGUP && kind != PROGRAM_RELOCK)
        return 1;
    code_stack = malloc(STACK_BYTES);
    if (code_stack == NULL)
        return 1;
    if (getcontext(&code_context) != 0) {
        bringup_end();
        return 1;
    }
    code_context.uc_stack.ss_sp = code_stack;
    code_context.uc_stack.ss_size = STACK_BYTES;
    code_context.uc_link = NULL;
    makecontext(&code_context, code_entry, 0);

    program = kind;
    program_ratio = (unsigned)ratio;
    request = REQUEST_NONE;
    reads = 0;
    writes = 0;
    waits = 0;
    snprintf(report, sizeof report, " status unfinished");
    started = true;
    return 0;
}

/* answers the last request and returns the next one */
int bringup_step(int read_data, int bus_error, int *offset, int *data)
{
    *offset = 0;
    *data = 0;
    if (!started)
        return REQUEST_NONE;
    if (request == REQUEST_DONE)
        return REQUEST_DONE;
    answer_data = (uint32_t)read_data;
    answer_error = bus_error != 0;
    swapcontext(&bench_context, &code_context);
    *offset = (int)request_offset;
    *data = (int)request_data;
    return request;
}

const char *bringup_report(void)
{
    return report;
}
