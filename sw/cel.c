#include "cel.h"

#include <stddef.h>

void cel_attach(cel_t *t, cel_read_fn read, cel_write_fn write, cel_wait_fn wait, void *bus,
                uint32_t pclk_mhz)
{
    t->read = read;
    t->write = write;
    t->wait = wait;
    t->bus = bus;
    t->pclk_mhz = pclk_mhz;
    t->poll_cycles = pclk_mhz / 10u > 0u ? pclk_mhz / 10u : 1u;
    t->access_cycles = 2;

    /* reset values of the register block */
    t->kp = 3;
    t->ki = 16;
    t->kf = 12;
    t->kp_track = 1;
    t->lock_window = 64;
    t->gate_mode = 1;

    t->target_n = CEL_N_MIN;
    t->start_pending = 0;
    t->ref_outages = 0;
    t->waited = 0;
}

static int attached(const cel_t *t)
{
    return t != NULL && t->read != NULL && t->write != NULL && t->wait != NULL
        && t->pclk_mhz > 0u && t->poll_cycles > 0u;
}

static int slew_known(unsigned slew)
{
    switch (slew) {
    case CEL_SLEW_1US:
    case CEL_SLEW_2US:
    case CEL_SLEW_5US:
    case CEL_SLEW_10US:
        return 1;
    default:
        return 0;
    }
}

/* enable without manual starts the band search at the target already written */
static int start(cel_t *t)
{
    uint32_t control = CEL_CONTROL_ENABLE;

    if (t->gate_mode)
        control |= CEL_CONTROL_GATE_MODE;
    t->write(t->bus, CEL_CONTROL, control);
    t->start_pending = 0;
    if (t->read(t->bus, CEL_CONTROL) != control)
        return CEL_ERR_REFUSED;
    return CEL_OK;
}

/*
 * Clears enable and reads STATUS back to back until the stop has taken
 * effect. stopped also sets when fb has stopped, and cal_fail read with it
 * then means a stopped DCO. The reads are bounded by count.
 */
static int stop(cel_t *t)
{
    uint32_t reads;

    t->write(t->bus, CEL_CONTROL, 0u);
    for (reads = 0; reads < t->pclk_mhz; reads++) {
        uint32_t status = t->read(t->bus, CEL_STATUS);

        if (status & CEL_STATUS_STOPPED)
            return (status & CEL_STATUS_CAL_FAIL) ? CEL_ERR_CAL_FAIL : CEL_OK;
    }
    return CEL_ERR_TIMEOUT;
}

int cel_init(cel_t *t)
{
    uint32_t control;
    int result;

    if (!attached(t) || t->kp > CEL_KP_MAX || t->kp_track > CEL_KP_MAX || t->lock_window < CEL_LOCK_WINDOW_MIN
        || t->gate_mode > 1u)
        return CEL_ERR_VALUE;

    t->start_pending = 0;
    t->target_n = (uint8_t)(t->read(t->bus, CEL_TARGET) & 0x1Fu);

    /*
     * A running block is stopped first, so the sequencer sees enable fall
     * before the new start. On a stopped DCO nothing else is written, and
     * enable stays clear, so a later cel_init starts afresh.
     */
    if (t->read(t->bus, CEL_CONTROL) & CEL_CONTROL_ENABLE) {
        result = stop(t);
        if (result != CEL_OK)
            return result;
    }

    t->write(t->bus, CEL_GAIN, (uint32_t)t->kp | (uint32_t)t->ki << 8 | (uint32_t)t->kf << 16);
    t->write(t->bus, CEL_TRACK, t->kp_track);
    t->write(t->bus, CEL_LOCK, t->lock_window);
    t->write(t->bus, CEL_STATUS, CEL_STATUS_LOCK_LOST | CEL_STATUS_REF_LOST);

    /*
     * Enable is left to the first cel_set_target, or to cel_wait_lock when no
     * target follows, so the band search never starts on a target about to change.
     */
    control = t->gate_mode ? CEL_CONTROL_GATE_MODE : 0u;
    t->write(t->bus, CEL_CONTROL, control);
    if (t->read(t->bus, CEL_CONTROL) != control)
        return CEL_ERR_REFUSED;
    t->start_pending = 1;
    return CEL_OK;
}

int cel_set_target(cel_t *t, unsigned n, unsigned slew)
{
    if (!attached(t) || n < CEL_N_MIN || n > CEL_N_MAX || !slew_known(slew))
        return CEL_ERR_VALUE;

    /* slew first, so the ramp takes it from its first step */
    t->write(t->bus, CEL_SLEW, slew);
    t->write(t->bus, CEL_TARGET, n);

    if ((t->read(t->bus, CEL_STATUS) & CEL_STATUS_BAD_TARGET) != 0u
        || t->read(t->bus, CEL_TARGET) != n)
        return CEL_ERR_REFUSED;
    t->target_n = (uint8_t)n;

    if (t->start_pending)
        return start(t);
    return CEL_OK;
}

int cel_wait_lock(cel_t *t, uint32_t timeout_us)
{
    uint64_t limit;
    uint64_t spent = 0;
    int outage = 0;
    int result;

    if (!attached(t))
        return CEL_ERR_VALUE;
    limit = (uint64_t)timeout_us * t->pclk_mhz;

    /* no target followed cel_init, so the block starts on the one it holds */
    if (t->start_pending) {
        result = start(t);
        spent += 2u * t->access_cycles;
        if (result != CEL_OK)
            return result;
    }

    /* The timeout counts the bus cycles of the accesses as well as the waits. */
    for (;;) {
        uint32_t status = t->read(t->bus, CEL_STATUS);
        unsigned n_now = (status >> CEL_STATUS_N_NOW_SHIFT) & CEL_STATUS_N_NOW_MASK;

        spent += t->access_cycles;
        if (status & CEL_STATUS_CAL_FAIL)
            return CEL_ERR_CAL_FAIL;

        /*
         * The logic holds its code through a reference outage and resumes by
         * itself, so the wait goes on. The sticky flag is cleared to see whether
         * it is set again, and a lock read in the same word is not trusted.
         */
        if (status & CEL_STATUS_REF_LOST) {
            outage = 1;
            t->ref_outages++;
            t->write(t->bus, CEL_STATUS, CEL_STATUS_REF_LOST);
            spent += t->access_cycles;
        } else if (status & CEL_STATUS_REF_LOST_NOW) {
            outage = 1;
        } else if ((status & CEL_STATUS_LOCKED) && n_now == t->target_n) {
            return CEL_OK;
        }

        if (spent >= limit)
            return outage ? CEL_ERR_REF_LOST : CEL_ERR_TIMEOUT;
        t->wait(t->bus, t->poll_cycles);
        spent += t->poll_cycles;
        t->waited += t->poll_cycles;
    }
}

int cel_status(cel_t *t, cel_status_t *status)
{
    uint32_t word;
    uint32_t code;

    if (!attached(t) || status == NULL)
        return CEL_ERR_VALUE;

    word = t->read(t->bus, CEL_STATUS);
    code = t->read(t->bus, CEL_CODE);
    status->locked = (word & CEL_STATUS_LOCKED) != 0u;
    status->lock_lost = (word & CEL_STATUS_LOCK_LOST) != 0u;
    status->ref_lost = (word & CEL_STATUS_REF_LOST) != 0u;
    status->ref_lost_now = (word & CEL_STATUS_REF_LOST_NOW) != 0u;
    status->cal_done = (word & CEL_STATUS_CAL_DONE) != 0u;
    status->cal_fail = (word & CEL_STATUS_CAL_FAIL) != 0u;
    status->bad_target = (word & CEL_STATUS_BAD_TARGET) != 0u;
    status->n_now = (word >> CEL_STATUS_N_NOW_SHIFT) & CEL_STATUS_N_NOW_MASK;
    status->band = code & 0xFu;
    status->fine = (code >> 8) & 0xFFu;
    return CEL_OK;
}

const char *cel_result_name(int result)
{
    switch (result) {
    case CEL_OK:
        return "ok";
    case CEL_ERR_VALUE:
        return "bad value";
    case CEL_ERR_TIMEOUT:
        return "timeout";
    case CEL_ERR_REF_LOST:
        return "reference lost";
    case CEL_ERR_CAL_FAIL:
        return "calibration failed";
    case CEL_ERR_REFUSED:
        return "refused";
    default:
        return "unknown";
    }
}
