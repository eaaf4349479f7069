#include "bringup.h"

#include <stdio.h>

/* Cold start at one target, begun +start_cycles pclk cycles after the harness hands over. */
int bringup_main(cel_t *t)
{
    unsigned start_cycles = (unsigned)bringup_plusarg("start_cycles=", 0.0);
    unsigned n = (unsigned)bringup_plusarg("target=", 16.0);
    int failed = 0;
    double started;

    if (start_cycles > 0u)
        t->wait(t->bus, start_cycles);

    started = bringup_time_us();
    failed |= bringup_report(t, "cel_set_target", cel_set_target(t, n, CEL_SLEW_1US), started);
    failed |= bringup_report(t, "cel_init", cel_init(t), started);
    failed |= bringup_report(t, "cel_wait_lock", cel_wait_lock(t, 4000), started);

    printf("coldlock: target %u, first write at %.3f us, lock read %.3f us later\n", n, started,
           bringup_time_us() - started);
    printf("coldlock: %s\n", failed ? "errors" : "no errors");
    return failed;
}
