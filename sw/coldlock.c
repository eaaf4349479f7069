#include "bringup.h"

#include <stdio.h>

/* Cold start in the driver's order: cel_init, +start_cycles pclk cycles, then the target +target=N. */
int bringup_main(cel_t *t)
{
    unsigned start_cycles = (unsigned)bringup_plusarg("start_cycles=", 0.0);
    unsigned n = (unsigned)bringup_plusarg("target=", 16.0);
    uint32_t timeout_us = (uint32_t)bringup_plusarg("timeout_us=", 4000.0);
    int failed = 0;
    double first;
    double started;

    first = bringup_time_us();
    failed |= bringup_report(t, "cel_init", cel_init(t), first);

    if (start_cycles > 0u)
        t->wait(t->bus, start_cycles);

    started = bringup_time_us();
    failed |= bringup_report(t, "cel_set_target", cel_set_target(t, n, CEL_SLEW_1US), started);
    started = bringup_time_us();
    failed |= bringup_report(t, "cel_wait_lock", cel_wait_lock(t, timeout_us), started);

    printf("coldlock: target %u, first call at %.3f us, lock read %.3f us later\n", n, first,
           bringup_time_us() - first);
    printf("coldlock: %s\n", failed ? "errors" : "no errors");
    return failed;
}
