#ifndef BRINGUP_H
#define BRINGUP_H

#include "cel.h"

#ifdef __cplusplus
extern "C" {
#endif

/* PROVIDED BY THE PROGRAM */
int bringup_main(cel_t *t);

/* PROVIDED BY THE HARNESS */
double bringup_time_us(void);
double bringup_plusarg(const char *name, double fallback);   /* +NAME=VALUE, name given as "NAME=" */

/* PRINTING */
int bringup_report(cel_t *t, const char *step, int result, double started_us);

#ifdef __cplusplus
}
#endif

#endif
