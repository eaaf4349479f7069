#ifndef CEL_H
#define CEL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* REGISTER OFFSETS */
#define CEL_CONTROL 0x00u
#define CEL_TARGET  0x04u
#define CEL_SLEW    0x08u
#define CEL_GAIN    0x0Cu
#define CEL_LOCK    0x10u
#define CEL_SHIFT   0x14u
#define CEL_CODE    0x18u
#define CEL_STATUS  0x1Cu
#define CEL_TRACK   0x20u

/* CONTROL BITS */
#define CEL_CONTROL_ENABLE    (1u << 0)
#define CEL_CONTROL_MANUAL    (1u << 1)
#define CEL_CONTROL_GATE_MODE (1u << 2)

/* STATUS BITS */
#define CEL_STATUS_LOCKED      (1u << 0)
#define CEL_STATUS_LOCK_LOST   (1u << 1)
#define CEL_STATUS_REF_LOST    (1u << 2)
#define CEL_STATUS_CAL_DONE    (1u << 3)
#define CEL_STATUS_CAL_FAIL    (1u << 4)
#define CEL_STATUS_BAD_TARGET  (1u << 5)
#define CEL_STATUS_REF_LOST_NOW (1u << 6)
#define CEL_STATUS_STOPPED     (1u << 7)
#define CEL_STATUS_N_NOW_SHIFT 8
#define CEL_STATUS_N_NOW_MASK  0x1Fu

/* LIMITS */
#define CEL_N_MIN 8
#define CEL_N_MAX 16
#define CEL_LOCK_WINDOW_MIN 8
#define CEL_LOCK_WINDOW_MAX 255
#define CEL_KP_MAX 3

/* N step periods in fb cycles, at 250 MHz in lock */
enum cel_slew {
    CEL_SLEW_1US = 250,
    CEL_SLEW_2US = 500,
    CEL_SLEW_5US = 1250,
    CEL_SLEW_10US = 2500
};

enum cel_result {
    CEL_OK = 0,
    CEL_ERR_VALUE = -1,     /* bad argument, nothing written */
    CEL_ERR_TIMEOUT = -2,
    CEL_ERR_REF_LOST = -3,  /* timed out after the reference was lost */
    CEL_ERR_CAL_FAIL = -4,
    CEL_ERR_REFUSED = -5    /* the block refused or lost a write */
};

typedef uint32_t (*cel_read_fn)(void *bus, uint32_t offset);
typedef void (*cel_write_fn)(void *bus, uint32_t offset, uint32_t value);
typedef void (*cel_wait_fn)(void *bus, uint32_t cycles);

typedef struct cel {
    /* BUS */
    cel_read_fn read;
    cel_write_fn write;
    cel_wait_fn wait;       /* lets the given number of bus cycles pass */
    void *bus;
    uint32_t pclk_mhz;      /* bus cycles a microsecond */
    uint32_t poll_cycles;   /* bus cycles between status reads */
    uint32_t access_cycles; /* bus cycles of one register read or write */

    /* LOOP SETTINGS */
    uint8_t kp;             /* until lock */
    uint8_t ki;
    uint8_t kf;
    uint8_t kp_track;       /* kp in lock */
    uint8_t lock_window;
    uint8_t gate_mode;      /* 1 opens the output gate at the first lock */

    /* STATE */
    uint8_t target_n;
    uint8_t start_pending;  /* cel_init has run, enable waits for a target */
    uint32_t ref_outages;   /* reference losses met by cel_wait_lock */
    uint64_t waited;        /* bus cycles spent in waits */
} cel_t;

typedef struct cel_status {
    int locked;
    int lock_lost;
    int ref_lost;
    int ref_lost_now;       /* live, while reference edges are missing */
    int cal_done;
    int cal_fail;
    int bad_target;
    unsigned n_now;
    unsigned band;
    unsigned fine;
} cel_status_t;

void cel_attach(cel_t *t, cel_read_fn read, cel_write_fn write, cel_wait_fn wait, void *bus,
                uint32_t pclk_mhz);
int cel_init(cel_t *t);
int cel_set_target(cel_t *t, unsigned n, unsigned slew);
int cel_wait_lock(cel_t *t, uint32_t timeout_us);
int cel_status(cel_t *t, cel_status_t *status);
const char *cel_result_name(int result);

#ifdef __cplusplus
}
#endif

#endif
