#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <string.h>

#include "akita_bringup.h"
#include "akita_regs.h"

/*
 * a register block kept in host memory whose loop locks or fails a set number of reference
 * cycles after HOLD is released, for checks of the bring-up code without a simulator.
 */

struct fake {
    uint32_t now;
    uint32_t released_at;
    bool held;
    bool released;
    uint32_t ratio;
    uint32_t id;
    uint32_t lock_after;
    uint32_t error_after;
    uint32_t error_code;
    bool lock_lost;
    bool clear_ignored;
    bool hold_ignored;
    bool codes_moving;
    bool status_torn;
    bool error_moving;
    bool status_seen;
    uint32_t last_status;
    unsigned mixed_errors;
    unsigned status_reads;
    unsigned codes_reads;
    int error_on_offset;
    unsigned accesses;
    unsigned cycles_waited;
};

static uint32_t fake_status(const struct fake *fake)
{
    uint32_t running;
    uint32_t value;

    value = fake->lock_lost ? AKITA_STATUS_LOCK_LOST : 0;
    if (fake->hold_ignored)
        return value | AKITA_STATE_LOCK | AKITA_STATUS_LOCKED;
    if (fake->held || !fake->released)
        return value;
    running = fake->now - fake->released_at;
    if (fake->error_code != 0 && running >= fake->error_after)
        return value | AKITA_STATE_ERROR | (fake->error_code << 8);
    if (fake->lock_after != 0 && running >= fake->lock_after)
        return value | AKITA_STATE_LOCK | AKITA_STATUS_LOCKED;
    return value | 2u;
}

/* a read that differs from the last one takes bits 8:0 from the new value and the rest from the last
   read, as the testbench tears it: error 0 to 3 reads as 1 */
static uint32_t torn_status(struct fake *fake, uint32_t value)
{
    uint32_t torn;

    torn = value;
    if (fake->status_seen && value != fake->last_status) {
        torn = (value & 0x1FFu) | (fake->last_status & ~0x1FFu);
        if (AKITA_STATUS_ERROR(torn) != AKITA_STATUS_ERROR(value)
            && AKITA_STATUS_ERROR(torn) != AKITA_STATUS_ERROR(fake->last_status))
            fake->mixed_errors++;
    }
    fake->status_seen = true;
    fake->last_status = value;
    return torn;
}

static int fake_read32(void *context, uint32_t offset, uint32_t *value)
{
    struct fake *fake = context;

    fake->accesses++;
    fake->now += 5;
    if ((int)offset == fake->error_on_offset)
        return 1;
    switch (offset) {
    case AKITA_ID:
        *value = fake->id;
        return 0;
    case AKITA_RATIO:
        *value = fake->ratio | (fake->ratio / 4) << 8 | (fake->ratio % 4) << 12;
        return 0;
    case AKITA_STATUS:
        fake->status_reads++;
        *value = fake_status(fake);
        if (fake->error_moving && (*value & 0x700u) != 0)
            *value ^= (fake->status_reads % 2) << 9;
        if (fake->status_torn)
            *value = torn_status(fake, *value);
        return 0;
    case AKITA_CODES:
        fake->codes_reads++;
        *value = 8u | (fake->codes_moving ? 86u + fake->codes_reads % 2 : 87u) << 8 | 66u << 16;
        return 0;
    case AKITA_TRIM:
        *value = 954;
        return 0;
    case AKITA_GAINS_USED:
        *value = 363u | 352u << 16;
        return 0;
    default:
        *value = 0;
        return 1;
    }
}

static int fake_write32(void *context, uint32_t offset, uint32_t value)
{
    struct fake *fake = context;

    fake->accesses++;
    fake->now += 5;
    if ((int)offset == fake->error_on_offset)
        return 1;
    if (offset == AKITA_CTRL) {
        if (fake->held && (value & AKITA_CTRL_HOLD) == 0) {
            fake->released = true;
            fake->released_at = fake->now;
        }
        fake->held = (value & AKITA_CTRL_HOLD) != 0;
        if (fake->held)
            fake->lock_lost = false;
        return 0;
    }
    if (offset == AKITA_RATIO) {
        if (value < 16 || value > 24)
            return 1;
        fake->ratio = value;
        return 0;
    }
    if (offset == AKITA_STATUS) {
        if ((value & AKITA_STATUS_LOCK_LOST) != 0 && !fake->clear_ignored)
            fake->lock_lost = false;
        return 0;
    }
    return 1;
}

static void fake_wait(void *context, uint32_t cycles)
{
    struct fake *fake = context;

    fake->now += cycles;
    fake->cycles_waited += cycles;
}

static struct fake new_fake(void)
{
    struct fake fake;

    memset(&fake, 0, sizeof fake);
    fake.id = AKITA_ID_VALUE;
    fake.ratio = 20;
    fake.lock_after = 900;
    fake.error_on_offset = -1;
    return fake;
}

static int failures;

static void expect(const char *name, bool condition)
{
    printf("check %s %s\n", name, condition ? "pass" : "FAIL");
    if (!condition)
        failures++;
}

static int bring_up(struct fake *fake, unsigned ratio, struct akita_loop *loop)
{
    struct akita_platform platform = {fake, fake_read32, fake_write32, fake_wait};

    return akita_bringup(&platform, ratio, loop);
}

int main(void)
{
    struct akita_platform platform;
    struct akita_loop loop;
    struct fake fake;
    bool was_lost;
    int status;

    fake = new_fake();
    status = bring_up(&fake, 20, &loop);
    expect("lock", status == AKITA_OK && loop.locked && loop.band == 8 && loop.fine == 87 && loop.band_step == 66
                   && loop.trim_g == 954 && loop.kp == 363 && loop.ki == 352 && fake.ratio == 20);
    /* each poll waits 8 cycles and its read costs the fake 5 more */
    expect("lock_wait", loop.wait_cycles >= 500 && loop.wait_cycles <= 600);

    fake = new_fake();
    status = bring_up(&fake, 15, &loop);
    expect("ratio_15", status == AKITA_BAD_ARGUMENT && fake.accesses == 0 && fake.cycles_waited == 0);
    status = bring_up(&fake, 25, &loop);
    expect("ratio_25", status == AKITA_BAD_ARGUMENT && fake.accesses == 0 && fake.cycles_waited == 0);
    status = akita_bringup(NULL, 20, &loop);
    expect("no_platform", status == AKITA_BAD_ARGUMENT);

    fake = new_fake();
    fake.ratio = 16;
    status = bring_up(&fake, 24, &loop);
    expect("ratio_24", status == AKITA_OK && fake.ratio == 24);

    fake = new_fake();
    fake.error_on_offset = AKITA_ID;
    status = bring_up(&fake, 20, &loop);
    expect("bus_error_id", status == AKITA_BUS_ERROR && fake.accesses == 1);

    fake = new_fake();
    fake.error_on_offset = AKITA_CTRL;
    status = bring_up(&fake, 20, &loop);
    expect("bus_error_ctrl", status == AKITA_BUS_ERROR);

    fake = new_fake();
    fake.id = 0x414B4630u;
    status = bring_up(&fake, 20, &loop);
    expect("wrong_id", status == AKITA_WRONG_DEVICE && fake.accesses == 1);

    fake = new_fake();
    fake.lock_after = 0;
    fake.error_code = AKITA_LOGIC_TOO_SLOW;
    fake.error_after = 600;
    status = bring_up(&fake, 24, &loop);
    expect("range_slow", status == AKITA_RANGE && !loop.locked && loop.error_code == 2);

    fake = new_fake();
    fake.error_code = AKITA_LOGIC_TOO_FAST;
    fake.error_after = 600;
    status = bring_up(&fake, 16, &loop);
    expect("range_fast", status == AKITA_RANGE && !loop.locked && loop.error_code == 3);

    fake = new_fake();
    fake.error_code = AKITA_LOGIC_TOO_FAST;
    fake.error_after = 600;
    fake.status_torn = true;
    status = bring_up(&fake, 16, &loop);
    expect("torn_fast", status == AKITA_RANGE && loop.error_code == 3 && fake.mixed_errors > 0);

    fake = new_fake();
    fake.status_torn = true;
    status = bring_up(&fake, 20, &loop);
    expect("torn_lock", status == AKITA_OK && loop.locked && loop.state == AKITA_STATE_LOCK);

    fake = new_fake();
    fake.error_code = AKITA_LOGIC_TOO_FAST;
    fake.error_after = 600;
    fake.error_moving = true;
    status = bring_up(&fake, 16, &loop);
    expect("error_moving", status == AKITA_UNSTABLE_READ);

    fake = new_fake();
    fake.error_code = AKITA_LOGIC_TRIM;
    fake.error_after = 800;
    expect("trim", bring_up(&fake, 20, &loop) == AKITA_TRIM_FAILED);
    fake = new_fake();
    fake.error_code = AKITA_LOGIC_BAND_STEP;
    fake.error_after = 850;
    expect("band_step", bring_up(&fake, 20, &loop) == AKITA_TRIM_FAILED);
    fake = new_fake();
    fake.error_code = AKITA_LOGIC_BAD_RATIO;
    fake.error_after = 1;
    expect("ratio_refused", bring_up(&fake, 20, &loop) == AKITA_RATIO_REFUSED);

    fake = new_fake();
    fake.lock_after = 0;
    status = bring_up(&fake, 20, &loop);
    expect("timeout", status == AKITA_TIMEOUT && !loop.locked && loop.wait_cycles >= AKITA_LOCK_WAIT_CYCLES
                      && fake.cycles_waited < AKITA_LOCK_WAIT_CYCLES + 2 * AKITA_HOLD_WAIT_CYCLES);

    fake = new_fake();
    fake.lock_after = 2 * AKITA_LOCK_WAIT_CYCLES;
    expect("late_lock", bring_up(&fake, 20, &loop) == AKITA_TIMEOUT);

    fake = new_fake();
    fake.hold_ignored = true;
    status = bring_up(&fake, 20, &loop);
    expect("hold", status == AKITA_HOLD_FAILED && fake.ratio == 20 && fake.cycles_waited == AKITA_HOLD_WAIT_CYCLES);

    fake = new_fake();
    fake.codes_moving = true;
    status = bring_up(&fake, 20, &loop);
    expect("unstable", status == AKITA_UNSTABLE_READ && fake.codes_reads == AKITA_STABLE_READS);

    platform = (struct akita_platform){&fake, fake_read32, fake_write32, fake_wait};
    fake = new_fake();
    bring_up(&fake, 20, &loop);
    fake.lock_lost = true;
    status = akita_take_lock_lost(&platform, &was_lost);
    expect("sticky_clear", status == AKITA_OK && was_lost && !fake.lock_lost);
    status = akita_take_lock_lost(&platform, &was_lost);
    expect("sticky_clean", status == AKITA_OK && !was_lost);
    fake.lock_lost = true;
    fake.clear_ignored = true;
    status = akita_take_lock_lost(&platform, &was_lost);
    expect("sticky_stuck", status == AKITA_CLEAR_FAILED && was_lost);

    expect("names", strcmp(akita_status_name(AKITA_RANGE), "range") == 0
                    && strcmp(akita_status_name(AKITA_BAD_ARGUMENT), "bad_argument") == 0
                    && strcmp(akita_status_name(99), "unknown") == 0);

    printf("host_check failures %d\n", failures);
    return failures == 0 ? 0 : 1;
}
