#include "bringup.h"

#include <stdio.h>

int bringup_main(cel_t *t)
{
    int failed = 0;
    double started;

    started = bringup_time_us();
    failed |= bringup_report(t, "cel_init", cel_init(t), started);

    /* RAMP UP */
    started = bringup_time_us();
    failed |= bringup_report(t, "cel_set_target 16", cel_set_target(t, 16, CEL_SLEW_1US), started);
    started = bringup_time_us();
    failed |= bringup_report(t, "cel_wait_lock", cel_wait_lock(t, 4000), started);

    /* RAMP DOWN */
    started = bringup_time_us();
    failed |= bringup_report(t, "cel_set_target 8", cel_set_target(t, 8, CEL_SLEW_1US), started);
    started = bringup_time_us();
    failed |= bringup_report(t, "cel_wait_lock", cel_wait_lock(t, 4000), started);

    printf("ramp: %s\n", failed ? "errors" : "no errors");
    return failed;
}
