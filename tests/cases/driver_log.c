#include <stdio.h>
#include <stdlib.h>

#include "cel.h"

struct log_bus {
    uint32_t registers[16];
    unsigned long cycle;
};

static uint32_t log_read(void *bus, uint32_t offset)
{
    struct log_bus *log = bus;

    printf("%lu read %u %u\n", log->cycle, (unsigned)offset, 0u);
    log->cycle += 2u;
    if (offset == CEL_STATUS && !(log->registers[CEL_CONTROL >> 2] & CEL_CONTROL_ENABLE))
        return log->registers[CEL_STATUS >> 2] | CEL_STATUS_STOPPED;
    return log->registers[(offset >> 2) & 15u];
}

static void log_write(void *bus, uint32_t offset, uint32_t value)
{
    struct log_bus *log = bus;

    printf("%lu write %u %u\n", log->cycle, (unsigned)offset, (unsigned)value);
    log->cycle += 2u;
    if (offset != CEL_STATUS)
        log->registers[(offset >> 2) & 15u] = value;
}

static void log_wait(void *bus, uint32_t cycles)
{
    struct log_bus *log = bus;

    log->cycle += cycles;
}

/*
 * cel_init, a wait, cel_set_target and cel_wait_lock on a block out of reset that never locks, or with two more
 * arguments a second cel_init that many cycles after the target and cel_set_target to the last one before the wait
 */
int main(int argc, char **argv)
{
    struct log_bus log = {{0}, 0};
    cel_t t;

    if (argc != 4 && argc != 6)
        return 2;
    log.registers[CEL_TARGET >> 2] = 8;
    log.registers[CEL_SLEW >> 2] = 250;
    log.registers[CEL_STATUS >> 2] = 8u << CEL_STATUS_N_NOW_SHIFT;
    cel_attach(&t, log_read, log_write, log_wait, &log, 100);

    if (cel_init(&t) != CEL_OK)
        return 1;
    t.wait(t.bus, (uint32_t)atoi(argv[2]));
    if (cel_set_target(&t, (unsigned)atoi(argv[1]), CEL_SLEW_1US) != CEL_OK)
        return 1;
    if (argc == 6) {
        t.wait(t.bus, (uint32_t)atoi(argv[4]));
        if (cel_init(&t) != CEL_OK || cel_set_target(&t, (unsigned)atoi(argv[5]), CEL_SLEW_1US) != CEL_OK)
            return 1;
    }
    return cel_wait_lock(&t, (uint32_t)atoi(argv[3])) == CEL_ERR_TIMEOUT ? 0 : 1;
}
