#include <stdio.h>
#include <string.h>

#include "cel.h"

#define LOG_SIZE 64
#define SCRIPT_SIZE 16

struct access {
    uint32_t offset;
    uint32_t value;
};

struct fake_bus {
    uint32_t registers[16];
    struct access writes[LOG_SIZE];
    int write_count;
    int read_count;
    uint64_t waited;
    uint64_t cycles;                       /* bus cycles of accesses and waits, two an access */
    int refuse_target;
    uint32_t status_script[SCRIPT_SIZE];   /* STATUS words read in turn, the last one repeats */
    int status_length;
    int status_index;
    int stop_reads;                        /* STATUS reads after enable falls before stopped sets, -1 never */
    int stop_count;
    int dco_stopped;                       /* stopped comes with cal_fail */
};

static uint32_t fake_read(void *bus, uint32_t offset)
{
    struct fake_bus *fake = bus;

    fake->read_count++;
    fake->cycles += 2u;
    if (offset == CEL_STATUS && fake->status_length > 0) {
        uint32_t word = fake->status_script[fake->status_index];
        if (fake->status_index < fake->status_length - 1)
            fake->status_index++;
        return word;
    }
    if (offset == CEL_STATUS && !(fake->registers[CEL_CONTROL >> 2] & CEL_CONTROL_ENABLE)) {
        uint32_t word = fake->registers[CEL_STATUS >> 2];
        if (fake->stop_reads >= 0 && fake->stop_count++ >= fake->stop_reads)
            word |= CEL_STATUS_STOPPED | (fake->dco_stopped ? CEL_STATUS_CAL_FAIL : 0u);
        return word;
    }
    return fake->registers[(offset >> 2) & 15u];
}

static void fake_write(void *bus, uint32_t offset, uint32_t value)
{
    struct fake_bus *fake = bus;

    if (fake->write_count < LOG_SIZE) {
        fake->writes[fake->write_count].offset = offset;
        fake->writes[fake->write_count].value = value;
    }
    fake->write_count++;
    fake->cycles += 2u;
    if (offset == CEL_STATUS)
        return;
    if (offset == CEL_CONTROL)
        fake->stop_count = 0;
    if (offset == CEL_TARGET && (fake->refuse_target || value < CEL_N_MIN || value > CEL_N_MAX)) {
        fake->registers[CEL_STATUS >> 2] |= CEL_STATUS_BAD_TARGET;
        return;
    }
    fake->registers[(offset >> 2) & 15u] = value;
}

static void fake_wait(void *bus, uint32_t cycles)
{
    struct fake_bus *fake = bus;

    fake->waited += cycles;
    fake->cycles += cycles;
}

static void setup(cel_t *t, struct fake_bus *fake)
{
    memset(fake, 0, sizeof *fake);
    fake->registers[CEL_TARGET >> 2] = 8;
    fake->registers[CEL_SLEW >> 2] = 250;
    fake->registers[CEL_STATUS >> 2] = 8u << CEL_STATUS_N_NOW_SHIFT;
    cel_attach(t, fake_read, fake_write, fake_wait, fake, 100);
}

static void script(struct fake_bus *fake, const uint32_t *words, int length)
{
    memcpy(fake->status_script, words, (size_t)length * sizeof *words);
    fake->status_length = length;
    fake->status_index = 0;
}

static uint32_t n_now(unsigned n)
{
    return (uint32_t)n << CEL_STATUS_N_NOW_SHIFT;
}

static int failures;

#define CHECK(condition) \
    do { \
        if (!(condition)) { \
            printf("  line %d: %s\n", __LINE__, #condition); \
            failures++; \
        } \
    } while (0)

/* CASES */
static void init_sequence(void)
{
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    fake.registers[CEL_TARGET >> 2] = 12;
    CHECK(cel_init(&t) == CEL_OK);
    CHECK(fake.write_count == 5);
    CHECK(fake.writes[0].offset == CEL_GAIN && fake.writes[0].value == 0x000C1003u);
    CHECK(fake.writes[1].offset == CEL_TRACK && fake.writes[1].value == 1u);
    CHECK(fake.writes[2].offset == CEL_LOCK && fake.writes[2].value == 64u);
    CHECK(fake.writes[3].offset == CEL_STATUS && fake.writes[3].value == 0x6u);
    CHECK(fake.writes[4].offset == CEL_CONTROL && fake.writes[4].value == 0x4u);
    CHECK(fake.waited == 0u);
    CHECK(t.target_n == 12);
    CHECK(t.start_pending == 1);
}

static void init_restart(void)
{
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    fake.registers[CEL_CONTROL >> 2] = 0x5u;
    fake.stop_reads = 2;
    CHECK(cel_init(&t) == CEL_OK);
    CHECK(fake.write_count == 6);
    CHECK(fake.writes[0].offset == CEL_CONTROL && fake.writes[0].value == 0u);
    CHECK(fake.writes[1].offset == CEL_GAIN);
    CHECK(fake.writes[5].offset == CEL_CONTROL && fake.writes[5].value == 0x4u);
    CHECK(t.start_pending == 1);

    /* TARGET, CONTROL and three STATUS reads, back to back, then the read-back of CONTROL */
    CHECK(fake.waited == 0u);
    CHECK(fake.read_count == 6);
    CHECK(fake.cycles == 2u * (6u + 6u));
}

static void init_stop_never_seen(void)
{
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    fake.registers[CEL_CONTROL >> 2] = 0x5u;
    fake.stop_reads = -1;
    CHECK(cel_init(&t) == CEL_ERR_TIMEOUT);
    CHECK(fake.write_count == 1);
    CHECK(fake.writes[0].offset == CEL_CONTROL && fake.writes[0].value == 0u);
    CHECK(fake.read_count == 2 + 100);
    CHECK(t.start_pending == 0);

    /* enable was left clear, so the next init writes its registers and the target starts the block */
    CHECK(cel_init(&t) == CEL_OK);
    CHECK(fake.registers[CEL_CONTROL >> 2] == 0x4u);
    CHECK(cel_set_target(&t, 12, CEL_SLEW_1US) == CEL_OK);
    CHECK(fake.registers[CEL_CONTROL >> 2] == 0x5u);
}

static void init_on_stopped_dco(void)
{
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    fake.registers[CEL_CONTROL >> 2] = 0x5u;
    fake.dco_stopped = 1;
    CHECK(cel_init(&t) == CEL_ERR_CAL_FAIL);
    CHECK(fake.write_count == 1);
    CHECK(fake.registers[CEL_CONTROL >> 2] == 0u);
    CHECK(fake.read_count == 3);
    CHECK(t.start_pending == 0);
    /* a wait starts nothing and sees the failure held */
    CHECK(cel_wait_lock(&t, 1) == CEL_ERR_CAL_FAIL);
    CHECK(fake.registers[CEL_CONTROL >> 2] == 0u);

    /* the DCO runs again */
    fake.dco_stopped = 0;
    CHECK(cel_init(&t) == CEL_OK);
    CHECK(cel_set_target(&t, 16, CEL_SLEW_1US) == CEL_OK);
    CHECK(fake.registers[CEL_CONTROL >> 2] == 0x5u);
}

static void init_settings(void)
{
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    t.kp = 3;
    t.ki = 0xA5;
    t.kf = 0x3C;
    t.kp_track = 2;
    t.lock_window = 255;
    t.gate_mode = 0;
    CHECK(cel_init(&t) == CEL_OK);
    CHECK(fake.writes[0].value == 0x003CA503u);
    CHECK(fake.writes[1].value == 2u);
    CHECK(fake.writes[2].value == 255u);
    CHECK(fake.writes[4].value == 0x0u);
    CHECK(cel_set_target(&t, 9, CEL_SLEW_1US) == CEL_OK);
    CHECK(fake.writes[7].offset == CEL_CONTROL && fake.writes[7].value == 0x1u);
}

static void init_bad_values(void)
{
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    t.lock_window = 7;
    t.kp = 4;
    t.gate_mode = 2;
    CHECK(cel_init(&t) == CEL_ERR_VALUE);
    t.lock_window = 8;
    CHECK(cel_init(&t) == CEL_ERR_VALUE);
    t.kp = 3;
    CHECK(cel_init(&t) == CEL_ERR_VALUE);
    t.gate_mode = 1;
    t.kp_track = 4;
    CHECK(cel_init(&t) == CEL_ERR_VALUE);
    t.kp_track = 3;
    t.pclk_mhz = 0;
    CHECK(cel_init(&t) == CEL_ERR_VALUE);
    t.pclk_mhz = 100;
    t.write = NULL;
    CHECK(cel_init(&t) == CEL_ERR_VALUE);
    CHECK(fake.write_count == 0 && fake.read_count == 0);
    CHECK(cel_init(NULL) == CEL_ERR_VALUE);
}

static void start_at_first_target(void)
{
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    CHECK(cel_init(&t) == CEL_OK);
    CHECK(cel_set_target(&t, 16, CEL_SLEW_1US) == CEL_OK);
    CHECK(fake.write_count == 8);
    CHECK(fake.writes[5].offset == CEL_SLEW && fake.writes[5].value == 250u);
    CHECK(fake.writes[6].offset == CEL_TARGET && fake.writes[6].value == 16u);
    CHECK(fake.writes[7].offset == CEL_CONTROL && fake.writes[7].value == 0x5u);
    CHECK(t.start_pending == 0 && t.target_n == 16);

    /* a second target is a ramp, or a restart while the search runs */
    CHECK(cel_set_target(&t, 12, CEL_SLEW_2US) == CEL_OK);
    CHECK(fake.write_count == 10);
    CHECK(fake.writes[9].offset == CEL_TARGET && fake.writes[9].value == 12u);

    /* without cel_init a target never starts the block */
    setup(&t, &fake);
    CHECK(cel_set_target(&t, 16, CEL_SLEW_1US) == CEL_OK);
    CHECK(fake.write_count == 2 && fake.registers[CEL_CONTROL >> 2] == 0u);
}

static void start_in_wait_lock(void)
{
    const uint32_t words[] = {n_now(12), CEL_STATUS_LOCKED | n_now(12)};
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    fake.registers[CEL_TARGET >> 2] = 12;
    CHECK(cel_init(&t) == CEL_OK);
    script(&fake, words, 2);
    CHECK(cel_wait_lock(&t, 4000) == CEL_OK);
    CHECK(fake.write_count == 6);
    CHECK(fake.writes[5].offset == CEL_CONTROL && fake.writes[5].value == 0x5u);
    CHECK(t.start_pending == 0 && t.target_n == 12);

    /* the next wait does not start it again */
    CHECK(cel_wait_lock(&t, 4000) == CEL_OK);
    CHECK(fake.write_count == 6);
}

static void start_after_set_target_before_init(void)
{
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    CHECK(cel_set_target(&t, 14, CEL_SLEW_1US) == CEL_OK);
    CHECK(cel_init(&t) == CEL_OK);
    CHECK(t.target_n == 14);
    CHECK(cel_wait_lock(&t, 1) == CEL_ERR_TIMEOUT);
    CHECK(fake.writes[7].offset == CEL_CONTROL && fake.writes[7].value == 0x5u);
    CHECK(fake.registers[CEL_TARGET >> 2] == 14u);
}

static void reinit_while_running(void)
{
    cel_t t;
    struct fake_bus fake;
    int index;

    setup(&t, &fake);
    CHECK(cel_init(&t) == CEL_OK);
    CHECK(cel_set_target(&t, 16, CEL_SLEW_1US) == CEL_OK);
    CHECK(fake.registers[CEL_CONTROL >> 2] == 0x5u);

    /* stopped, left disabled until the next target */
    CHECK(cel_init(&t) == CEL_OK);
    CHECK(fake.writes[8].offset == CEL_CONTROL && fake.writes[8].value == 0u);
    CHECK(fake.waited == 0u);
    CHECK(fake.registers[CEL_CONTROL >> 2] == 0x4u);
    CHECK(t.target_n == 16 && t.start_pending == 1);
    CHECK(cel_set_target(&t, 8, CEL_SLEW_1US) == CEL_OK);
    for (index = 9; index < fake.write_count - 1; index++)
        CHECK(!(fake.writes[index].offset == CEL_CONTROL && (fake.writes[index].value & CEL_CONTROL_ENABLE)));
    CHECK(fake.writes[fake.write_count - 2].offset == CEL_TARGET);
    CHECK(fake.writes[fake.write_count - 1].offset == CEL_CONTROL
          && fake.writes[fake.write_count - 1].value == 0x5u);
}

static void refused_target_does_not_start(void)
{
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    CHECK(cel_init(&t) == CEL_OK);
    fake.refuse_target = 1;
    CHECK(cel_set_target(&t, 16, CEL_SLEW_1US) == CEL_ERR_REFUSED);
    CHECK(fake.registers[CEL_CONTROL >> 2] == 0x4u);
    CHECK(t.start_pending == 1);
}

static void wait_lock_timeout_in_bus_time(void)
{
    const uint32_t words[] = {n_now(16)};
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    t.target_n = 16;
    script(&fake, words, 1);
    CHECK(cel_wait_lock(&t, 400) == CEL_ERR_TIMEOUT);
    CHECK(fake.cycles >= 400u * 100u && fake.cycles <= 400u * 100u + 2u + t.poll_cycles);

    /* a start made by the wait counts too */
    setup(&t, &fake);
    CHECK(cel_init(&t) == CEL_OK);
    script(&fake, words, 1);
    fake.cycles = 0;
    CHECK(cel_wait_lock(&t, 10) == CEL_ERR_TIMEOUT);
    CHECK(fake.cycles >= 10u * 100u && fake.cycles <= 10u * 100u + 2u + t.poll_cycles);

    /* a slower bus leaves less of the timeout to the waits */
    setup(&t, &fake);
    t.target_n = 16;
    t.access_cycles = 12;
    script(&fake, words, 1);
    CHECK(cel_wait_lock(&t, 40) == CEL_ERR_TIMEOUT);
    CHECK(fake.waited > 40u * 100u * 4u / 10u && fake.waited < 40u * 100u * 5u / 10u);
}

static void target_sequence(void)
{
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    CHECK(cel_set_target(&t, 16, CEL_SLEW_1US) == CEL_OK);
    CHECK(fake.write_count == 2);
    CHECK(fake.writes[0].offset == CEL_SLEW && fake.writes[0].value == 250u);
    CHECK(fake.writes[1].offset == CEL_TARGET && fake.writes[1].value == 16u);
    CHECK(t.target_n == 16);

    CHECK(cel_set_target(&t, 8, CEL_SLEW_10US) == CEL_OK);
    CHECK(fake.writes[2].value == 2500u && fake.writes[3].value == 8u);
    CHECK(cel_set_target(&t, 9, CEL_SLEW_2US) == CEL_OK);
    CHECK(fake.writes[4].value == 500u);
    CHECK(cel_set_target(&t, 15, CEL_SLEW_5US) == CEL_OK);
    CHECK(fake.writes[6].value == 1250u);
}

static void target_bad_values(void)
{
    static const unsigned bad_n[] = {0, 7, 17, 31, 0xFFFFFFFFu};
    static const unsigned bad_slew[] = {0, 1, 249, 251, 1000, 2501};
    cel_t t;
    struct fake_bus fake;
    size_t index;

    setup(&t, &fake);
    t.target_n = 12;
    for (index = 0; index < sizeof bad_n / sizeof bad_n[0]; index++)
        CHECK(cel_set_target(&t, bad_n[index], CEL_SLEW_1US) == CEL_ERR_VALUE);
    for (index = 0; index < sizeof bad_slew / sizeof bad_slew[0]; index++)
        CHECK(cel_set_target(&t, 16, bad_slew[index]) == CEL_ERR_VALUE);
    CHECK(fake.write_count == 0 && fake.read_count == 0);
    CHECK(t.target_n == 12);
}

static void target_refused(void)
{
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    t.target_n = 12;
    fake.refuse_target = 1;
    CHECK(cel_set_target(&t, 16, CEL_SLEW_1US) == CEL_ERR_REFUSED);
    CHECK(t.target_n == 12);
}

static void wait_lock_at_target(void)
{
    const uint32_t words[] = {n_now(8), n_now(12), n_now(16), CEL_STATUS_LOCKED | n_now(16)};
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    t.target_n = 16;
    script(&fake, words, 4);
    CHECK(cel_wait_lock(&t, 4000) == CEL_OK);
    CHECK(fake.waited == 3u * t.poll_cycles);
    CHECK(fake.write_count == 0);
}

static void wait_lock_ignores_lock_at_old_n(void)
{
    const uint32_t words[] = {CEL_STATUS_LOCKED | n_now(15)};
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    t.target_n = 16;
    script(&fake, words, 1);
    CHECK(cel_wait_lock(&t, 5) == CEL_ERR_TIMEOUT);
}

static void wait_lock_timeout(void)
{
    const uint32_t words[] = {n_now(16)};
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    t.target_n = 16;
    script(&fake, words, 1);
    CHECK(cel_wait_lock(&t, 40) == CEL_ERR_TIMEOUT);
    CHECK(fake.cycles >= 40u * 100u && fake.cycles < 40u * 100u + 2u + t.poll_cycles);
    CHECK(t.waited == fake.waited);
}

static void wait_lock_cal_fail(void)
{
    const uint32_t words[] = {n_now(8), CEL_STATUS_CAL_FAIL | n_now(8)};
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    script(&fake, words, 2);
    CHECK(cel_wait_lock(&t, 4000) == CEL_ERR_CAL_FAIL);
    CHECK(fake.waited == t.poll_cycles);
}

static void wait_lock_ref_lost(void)
{
    const uint32_t words[] = {n_now(16), CEL_STATUS_REF_LOST | CEL_STATUS_LOCKED | n_now(16), n_now(16)};
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    t.target_n = 16;
    script(&fake, words, 3);
    CHECK(cel_wait_lock(&t, 10) == CEL_ERR_REF_LOST);
    CHECK(fake.write_count == 1);
    CHECK(fake.writes[0].offset == CEL_STATUS && fake.writes[0].value == CEL_STATUS_REF_LOST);
    CHECK(t.ref_outages == 1);
}

static void wait_lock_not_while_reference_missing(void)
{
    const uint32_t words[] = {CEL_STATUS_REF_LOST_NOW | CEL_STATUS_LOCKED | n_now(16)};
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    t.target_n = 16;
    script(&fake, words, 1);
    CHECK(cel_wait_lock(&t, 10) == CEL_ERR_REF_LOST);
    CHECK(fake.write_count == 0);
    CHECK(t.ref_outages == 0);
}

static void wait_lock_after_outage(void)
{
    const uint32_t words[] = {n_now(12), CEL_STATUS_REF_LOST | n_now(12), n_now(12), n_now(16),
                              CEL_STATUS_LOCKED | n_now(16)};
    cel_t t;
    struct fake_bus fake;

    setup(&t, &fake);
    t.target_n = 16;
    script(&fake, words, 5);
    CHECK(cel_wait_lock(&t, 4000) == CEL_OK);
    CHECK(t.ref_outages == 1);
    CHECK(fake.waited == 4u * t.poll_cycles);
}

static void status_fields(void)
{
    cel_t t;
    struct fake_bus fake;
    cel_status_t status;

    setup(&t, &fake);
    fake.registers[CEL_STATUS >> 2] = CEL_STATUS_LOCKED | CEL_STATUS_REF_LOST | CEL_STATUS_CAL_FAIL
                                    | n_now(13);
    fake.registers[CEL_CODE >> 2] = 0x5C0Au;
    CHECK(cel_status(&t, &status) == CEL_OK);
    CHECK(status.locked == 1 && status.lock_lost == 0 && status.ref_lost == 1 && status.ref_lost_now == 0);
    CHECK(status.cal_done == 0 && status.cal_fail == 1 && status.bad_target == 0);
    CHECK(status.n_now == 13 && status.band == 0xA && status.fine == 0x5C);

    fake.registers[CEL_STATUS >> 2] = CEL_STATUS_LOCK_LOST | CEL_STATUS_CAL_DONE | CEL_STATUS_BAD_TARGET
                                    | CEL_STATUS_REF_LOST_NOW | n_now(16);
    CHECK(cel_status(&t, &status) == CEL_OK);
    CHECK(status.locked == 0 && status.lock_lost == 1 && status.ref_lost == 0 && status.ref_lost_now == 1);
    CHECK(status.cal_done == 1 && status.cal_fail == 0 && status.bad_target == 1);
    CHECK(status.n_now == 16);
    CHECK(cel_status(&t, NULL) == CEL_ERR_VALUE);
    CHECK(fake.write_count == 0);
}

static void result_names(void)
{
    CHECK(strcmp(cel_result_name(CEL_ERR_TIMEOUT), "timeout") == 0);
    CHECK(strcmp(cel_result_name(CEL_ERR_REF_LOST), "reference lost") == 0);
    CHECK(strcmp(cel_result_name(CEL_ERR_CAL_FAIL), "calibration failed") == 0);
    CHECK(CEL_ERR_TIMEOUT != CEL_ERR_REF_LOST && CEL_ERR_REF_LOST != CEL_ERR_CAL_FAIL
          && CEL_ERR_CAL_FAIL != CEL_ERR_TIMEOUT && CEL_ERR_VALUE != CEL_OK);
}

/* RUNNER */
struct test_case {
    const char *name;
    void (*run)(void);
};

static const struct test_case cases[] = {
    {"init_sequence", init_sequence},
    {"init_restart", init_restart},
    {"init_stop_never_seen", init_stop_never_seen},
    {"init_on_stopped_dco", init_on_stopped_dco},
    {"init_settings", init_settings},
    {"init_bad_values", init_bad_values},
    {"start_at_first_target", start_at_first_target},
    {"start_in_wait_lock", start_in_wait_lock},
    {"start_after_set_target_before_init", start_after_set_target_before_init},
    {"reinit_while_running", reinit_while_running},
    {"refused_target_does_not_start", refused_target_does_not_start},
    {"target_sequence", target_sequence},
    {"target_bad_values", target_bad_values},
    {"target_refused", target_refused},
    {"wait_lock_at_target", wait_lock_at_target},
    {"wait_lock_ignores_lock_at_old_n", wait_lock_ignores_lock_at_old_n},
    {"wait_lock_timeout", wait_lock_timeout},
    {"wait_lock_timeout_in_bus_time", wait_lock_timeout_in_bus_time},
    {"wait_lock_cal_fail", wait_lock_cal_fail},
    {"wait_lock_ref_lost", wait_lock_ref_lost},
    {"wait_lock_not_while_reference_missing", wait_lock_not_while_reference_missing},
    {"wait_lock_after_outage", wait_lock_after_outage},
    {"status_fields", status_fields},
    {"result_names", result_names},
};

int main(int argc, char **argv)
{
    size_t index;
    int found = 0;

    for (index = 0; index < sizeof cases / sizeof cases[0]; index++) {
        if (argc > 1 && strcmp(argv[1], cases[index].name) != 0)
            continue;
        found = 1;
        failures = 0;
        cases[index].run();
        printf("%s %s\n", failures == 0 ? "pass" : "FAIL", cases[index].name);
        if (failures != 0)
            return 1;
    }
    if (!found) {
        printf("no case named %s\n", argc > 1 ? argv[1] : "");
        return 2;
    }
    return 0;
}
