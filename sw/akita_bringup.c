#include "akita_bringup.h"

#include <stddef.h>
#include <string.h>

#include "akita_regs.h"

static bool platform_usable(const struct akita_platform *platform)
{
    return platform != NULL && platform->read32 != NULL && platform->write32 != NULL
           && platform->wait_ref_cycles != NULL;
}

static int read_register(const struct akita_platform *platform, uint32_t offset, uint32_t *value)
{
    *value = 0;
    return platform->read32(platform->context, offset, value) != 0 ? AKITA_BUS_ERROR : AKITA_OK;
}

static int write_register(const struct akita_platform *platform, uint32_t offset, uint32_t value)
{
    return platform->write32(platform->context, offset, value) != 0 ? AKITA_BUS_ERROR : AKITA_OK;
}

static void wait_cycles(const struct akita_platform *platform, uint32_t cycles)
{
    platform->wait_ref_cycles(platform->context, cycles);
}

static int logic_error_status(unsigned error_code)
{
    switch (error_code) {
    case AKITA_LOGIC_BAD_RATIO:
        return AKITA_RATIO_REFUSED;
    case AKITA_LOGIC_TOO_SLOW:
    case AKITA_LOGIC_TOO_FAST:
        return AKITA_RANGE;
    case AKITA_LOGIC_TRIM:
    case AKITA_LOGIC_BAND_STEP:
        return AKITA_TRIM_FAILED;
    default:
        return AKITA_LOGIC_ERROR;
    }
}

static void take_status(struct akita_loop *loop, uint32_t value)
{
    loop->state = AKITA_STATUS_STATE(value);
    loop->locked = (value & AKITA_STATUS_LOCKED) != 0;
    loop->lock_lost = (value & AKITA_STATUS_LOCK_LOST) != 0;
    loop->error_code = AKITA_STATUS_ERROR(value);
}

/* STATUS and CODES cross into the bus domain bit by bit, so a read taken while a field changes can
   mix old and new bits (TOO_FAST read as BAD_RATIO). value holds a read already made; the register
   is read again until two reads in a row agree, at most AKITA_STABLE_READS reads in all. */
static int confirm_register(const struct akita_platform *platform, uint32_t offset, uint32_t *value, bool *stable)
{
    uint32_t next;
    unsigned reads;
    int status;

    *stable = false;
    for (reads = 1; reads < AKITA_STABLE_READS && !*stable; reads++) {
        status = read_register(platform, offset, &next);
        if (status != AKITA_OK)
            return status;
        *stable = next == *value;
        *value = next;
    }
    return AKITA_OK;
}

static int read_stable(const struct akita_platform *platform, uint32_t offset, uint32_t *value, bool *stable)
{
    int status;

    status = read_register(platform, offset, value);
    if (status != AKITA_OK)
        return status;
    return confirm_register(platform, offset, value, stable);
}

static bool held_idle(const struct akita_loop *loop)
{
    return loop->state == AKITA_STATE_IDLE && !loop->locked && loop->error_code == 0;
}

/* HOLD reaches the loop two or three reference edges after the write, and STATUS follows later */
static int wait_hold(const struct akita_platform *platform, struct akita_loop *loop)
{
    uint32_t value;
    uint32_t waited;
    bool stable;
    int status;

    for (waited = 0; waited < AKITA_HOLD_WAIT_CYCLES; waited += AKITA_SETTLE_CYCLES) {
        wait_cycles(platform, AKITA_SETTLE_CYCLES);
        status = read_register(platform, AKITA_STATUS, &value);
        if (status != AKITA_OK)
            return status;
        take_status(loop, value);
        if (!held_idle(loop))
            continue;

        /* a state change torn in the read can show IDLE early */
        status = confirm_register(platform, AKITA_STATUS, &value, &stable);
        if (status != AKITA_OK)
            return status;
        take_status(loop, value);
        if (stable && held_idle(loop))
            return AKITA_OK;
    }
    return AKITA_HOLD_FAILED;
}

int akita_bringup(const struct akita_platform *platform, unsigned ratio, struct akita_loop *loop)
{
    uint32_t value;
    int status;
    int read_status;

    if (!platform_usable(platform) || loop == NULL)
        return AKITA_BAD_ARGUMENT;
    memset(loop, 0, sizeof *loop);
    loop->ratio = ratio;
    if (ratio < AKITA_RATIO_MIN || ratio > AKITA_RATIO_MAX)
        return AKITA_BAD_ARGUMENT;

    /* identify */
    status = read_register(platform, AKITA_ID, &value);
    if (status != AKITA_OK)
        return status;
    if (value != AKITA_ID_VALUE)
        return AKITA_WRONG_DEVICE;

    /* hold */
    status = write_register(platform, AKITA_CTRL, AKITA_CTRL_HOLD);
    if (status != AKITA_OK)
        return status;
    status = wait_hold(platform, loop);
    if (status != AKITA_OK)
        return status;

    /* ratio */
    status = write_register(platform, AKITA_RATIO, ratio);
    if (status != AKITA_OK)
        return status;
    status = read_register(platform, AKITA_RATIO, &value);
    if (status != AKITA_OK)
        return status;
    if (AKITA_RATIO_N(value) != ratio || AKITA_RATIO_P(value) != ratio / 4 || AKITA_RATIO_S(value) != ratio % 4)
        return AKITA_WRONG_DEVICE;

    /* release with every override off, so the logic searches the band and trims */
    status = write_register(platform, AKITA_CTRL, 0);
    if (status != AKITA_OK)
        return status;

    status = akita_wait_lock(platform, AKITA_LOCK_WAIT_CYCLES, loop);
    if (status == AKITA_BUS_ERROR)
        return status;

    /* codes are read on failure too, since they show where the loop stopped */
    read_status = akita_read_loop(platform, loop);
    return status != AKITA_OK ? status : read_status;
}

int akita_wait_lock(const struct akita_platform *platform, uint32_t limit_cycles, struct akita_loop *loop)
{
    uint32_t value;
    uint32_t waited;
    bool stable;
    int status;

    if (!platform_usable(platform) || loop == NULL)
        return AKITA_BAD_ARGUMENT;

    for (waited = 0;; waited += AKITA_POLL_CYCLES) {
        status = read_register(platform, AKITA_STATUS, &value);
        if (status != AKITA_OK)
            return status;
        take_status(loop, value);
        loop->wait_cycles = waited;

        /* an error code is acted on only when two reads agree */
        if (loop->error_code != 0) {
            status = confirm_register(platform, AKITA_STATUS, &value, &stable);
            if (status != AKITA_OK)
                return status;
            take_status(loop, value);
            if (!stable)
                return AKITA_UNSTABLE_READ;
            if (loop->error_code != 0)
                return logic_error_status(loop->error_code);
        }
        if (loop->locked)
            return AKITA_OK;
        if (waited >= limit_cycles)
            return AKITA_TIMEOUT;
        wait_cycles(platform, AKITA_POLL_CYCLES);
    }
}

int akita_read_loop(const struct akita_platform *platform, struct akita_loop *loop)
{
    uint32_t value;
    uint32_t codes;
    bool status_stable;
    bool stable;
    int status;

    if (!platform_usable(platform) || loop == NULL)
        return AKITA_BAD_ARGUMENT;

    status = read_stable(platform, AKITA_STATUS, &value, &status_stable);
    if (status != AKITA_OK)
        return status;
    take_status(loop, value);

    /* fine moves every reference cycle in lock */
    status = read_stable(platform, AKITA_CODES, &codes, &stable);
    if (status != AKITA_OK)
        return status;
    loop->band = AKITA_CODES_BAND(codes);
    loop->fine = AKITA_CODES_FINE(codes);
    loop->band_step = AKITA_CODES_BAND_STEP(codes);

    status = read_register(platform, AKITA_TRIM, &value);
    if (status != AKITA_OK)
        return status;
    loop->trim_g = AKITA_TRIM_G(value);

    status = read_register(platform, AKITA_GAINS_USED, &value);
    if (status != AKITA_OK)
        return status;
    loop->kp = AKITA_GAINS_KP(value);
    loop->ki = AKITA_GAINS_KI(value);

    return stable && status_stable ? AKITA_OK : AKITA_UNSTABLE_READ;
}

int akita_take_lock_lost(const struct akita_platform *platform, bool *was_lost)
{
    uint32_t value;
    uint32_t waited;
    int status;

    if (!platform_usable(platform) || was_lost == NULL)
        return AKITA_BAD_ARGUMENT;
    *was_lost = false;

    status = read_register(platform, AKITA_STATUS, &value);
    if (status != AKITA_OK)
        return status;
    *was_lost = (value & AKITA_STATUS_LOCK_LOST) != 0;
    if (!*was_lost)
        return AKITA_OK;

    status = write_register(platform, AKITA_STATUS, AKITA_STATUS_LOCK_LOST);
    if (status != AKITA_OK)
        return status;

    /* the clear crosses into the reference domain and the bit comes back through the status flops */
    for (waited = 0; waited < AKITA_CLEAR_WAIT_CYCLES; waited += AKITA_SETTLE_CYCLES) {
        wait_cycles(platform, AKITA_SETTLE_CYCLES);
        status = read_register(platform, AKITA_STATUS, &value);
        if (status != AKITA_OK)
            return status;
        if ((value & AKITA_STATUS_LOCK_LOST) == 0)
            return AKITA_OK;
    }
    return AKITA_CLEAR_FAILED;
}

const char *akita_status_name(int status)
{
    switch (status) {
    case AKITA_OK:
        return "ok";
    case AKITA_BAD_ARGUMENT:
        return "bad_argument";
    case AKITA_BUS_ERROR:
        return "bus_error";
    case AKITA_WRONG_DEVICE:
        return "wrong_device";
    case AKITA_HOLD_FAILED:
        return "hold_failed";
    case AKITA_RATIO_REFUSED:
        return "ratio_refused";
    case AKITA_RANGE:
        return "range";
    case AKITA_TRIM_FAILED:
        return "trim_failed";
    case AKITA_LOGIC_ERROR:
        return "logic_error";
    case AKITA_TIMEOUT:
        return "timeout";
    case AKITA_UNSTABLE_READ:
        return "unstable_read";
    case AKITA_CLEAR_FAILED:
        return "clear_failed";
    default:
        return "unknown";
    }
}
