#include "bringup.h"

#include <stdio.h>

/* Closes the loop on the preset code and waits for lock at the reset N. */
int bringup_main(cel_t *t)
{
    double started = bringup_time_us();
    int failed = 0;
    int result;

    printf("probe: TARGET 0x%08x SLEW 0x%08x LOCK 0x%08x\n", (unsigned)t->read(t->bus, CEL_TARGET),
           (unsigned)t->read(t->bus, CEL_SLEW), (unsigned)t->read(t->bus, CEL_LOCK));
    t->write(t->bus, CEL_TARGET, 8);
    t->write(t->bus, CEL_CONTROL, CEL_CONTROL_ENABLE | CEL_CONTROL_MANUAL);
    t->target_n = 8;
    failed |= bringup_report(t, "cel_wait_lock", cel_wait_lock(t, 10), started);

    /* n_now never reaches 16, so this wait must end at its timeout in bus time */
    t->target_n = 16;
    started = bringup_time_us();
    result = cel_wait_lock(t, 20);
    bringup_report(t, "cel_wait_lock 16", result, started);
    failed |= result != CEL_ERR_TIMEOUT;
    return failed;
}
