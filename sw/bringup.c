#include "bringup.h"

#include <stdio.h>

int bringup_report(cel_t *t, const char *step, int result, double started_us)
{
    cel_status_t status;
    double now = bringup_time_us();

    printf("%-24s %-18s at %9.3f us, took %8.3f us\n", step, cel_result_name(result), now,
           now - started_us);
    if (cel_status(t, &status) == CEL_OK)
        printf("%-24s locked %d lock_lost %d ref_lost %d ref_lost_now %d cal_done %d cal_fail %d"
               " bad_target %d n_now %u band %u fine %u outages %u\n",
               "", status.locked, status.lock_lost, status.ref_lost, status.ref_lost_now, status.cal_done,
               status.cal_fail, status.bad_target, status.n_now, status.band, status.fine,
               (unsigned)t->ref_outages);
    fflush(stdout);
    return result != CEL_OK;
}
