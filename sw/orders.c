#include "bringup.h"

#include <stdio.h>

static int expect_n(cel_t *t, unsigned n)
{
    cel_status_t status;

    if (cel_status(t, &status) != CEL_OK || !status.locked || status.n_now != n) {
        printf("orders: not locked at N = %u\n", n);
        return 1;
    }
    return 0;
}

/* The driver's other orders of calls, one after another on one block. */
int bringup_main(cel_t *t)
{
    int failed = 0;
    double started;

    /* TWO TARGETS IN THE SEARCH */
    started = bringup_time_us();
    failed |= bringup_report(t, "cel_init", cel_init(t), started);
    failed |= bringup_report(t, "cel_set_target 16", cel_set_target(t, 16, CEL_SLEW_1US), started);
    failed |= bringup_report(t, "cel_set_target 12", cel_set_target(t, 12, CEL_SLEW_1US), started);
    failed |= bringup_report(t, "cel_wait_lock", cel_wait_lock(t, 4000), started);
    failed |= expect_n(t, 12);

    /* RE-INIT WHILE LOCKED, NO NEW TARGET */
    started = bringup_time_us();
    failed |= bringup_report(t, "cel_init", cel_init(t), started);
    failed |= bringup_report(t, "cel_wait_lock", cel_wait_lock(t, 4000), started);
    failed |= expect_n(t, 12);

    /* RE-INIT IN A RAMP */
    started = bringup_time_us();
    failed |= bringup_report(t, "cel_set_target 9", cel_set_target(t, 9, CEL_SLEW_1US), started);
    t->wait(t->bus, t->pclk_mhz);
    failed |= bringup_report(t, "cel_init", cel_init(t), started);
    failed |= bringup_report(t, "cel_set_target 14", cel_set_target(t, 14, CEL_SLEW_1US), started);
    failed |= bringup_report(t, "cel_wait_lock", cel_wait_lock(t, 4000), started);
    failed |= expect_n(t, 14);

    printf("orders: %s\n", failed ? "errors" : "no errors");
    return failed;
}
