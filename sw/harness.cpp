#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>

#include "Vcel_model.h"
#include "verilated.h"

#include "bringup.h"

namespace {

std::unique_ptr<VerilatedContext> context;
std::unique_ptr<Vcel_model> model;

double ticks_per_us;
uint64_t pclk_half;          // ticks
uint64_t next_edge;          // tick of the next pclk edge
uint64_t time_limit;         // ticks

// REFERENCE OUTAGE
double outage_after_us = -1.0;   // after a TARGET write, none when negative
double outage_us = 0.0;
unsigned long outage_write = 1;  // which TARGET write starts the count
unsigned long target_writes = 0;
bool outage_armed = false;
uint64_t outage_start;
uint64_t outage_end;
bool reference_on = true;

// PINS AND BUS
bool lock_pin = false;
bool ref_lost_pin = false;
unsigned pin_lines = 0;
const unsigned PIN_LINES_MAX = 64;
unsigned long reads = 0;
unsigned long writes = 0;
unsigned long bus_errors = 0;

double now_us()
{
    return static_cast<double>(context->time()) / ticks_per_us;
}

double plusarg(const char *name, double fallback)
{
    std::string match = context->commandArgsPlusMatch(name);
    std::string prefix = std::string("+") + name;
    if (match.empty())
        return fallback;
    char *end = nullptr;
    double value = std::strtod(match.c_str() + prefix.size(), &end);
    if (end == match.c_str() + prefix.size() || *end != '\0') {
        std::fprintf(stderr, "harness: unreadable %s\n", match.c_str());
        std::exit(2);
    }
    return value;
}

void fail(const char *message)
{
    std::printf("harness: %s at %.3f us\n", message, now_us());
    std::fflush(stdout);
    model->final();
    std::exit(3);
}

void drive_reference()
{
    uint64_t time = context->time();
    bool on = !(outage_armed && time >= outage_start && time < outage_end);
    if (on != reference_on) {
        std::printf("harness: reference %s at %.3f us\n", on ? "back" : "removed", now_us());
        reference_on = on;
    }
    model->ref_enable = on;
}

void watch_pins()
{
    if (model->lock != lock_pin || model->ref_lost != ref_lost_pin) {
        if (pin_lines < PIN_LINES_MAX)
            std::printf("harness: pins lock %d ref_lost %d at %.3f us\n", model->lock, model->ref_lost, now_us());
        else if (pin_lines == PIN_LINES_MAX)
            std::printf("harness: further pin changes not printed\n");
        pin_lines++;
        lock_pin = model->lock;
        ref_lost_pin = model->ref_lost;
    }
}

void evaluate()
{
    drive_reference();
    model->eval();
    if (context->gotFinish())
        fail("the model finished");
    watch_pins();
}

// Runs the model's own events up to the next pclk edge, then makes that edge.
void edge()
{
    while (model->eventsPending() && model->nextTimeSlot() < next_edge) {
        context->time(model->nextTimeSlot());
        evaluate();
    }
    context->time(next_edge);
    model->pclk = !model->pclk;
    evaluate();
    next_edge += pclk_half;
    if (context->time() > time_limit)
        fail("simulated time limit reached");
}

// Every bus call starts and ends just after a falling edge of pclk.
void cycle()
{
    edge();
    edge();
}

void access(uint32_t offset, bool write, uint32_t value)
{
    model->psel = 1;
    model->penable = 0;
    model->pwrite = write;
    model->paddr = static_cast<uint8_t>(offset);
    model->pwdata = write ? value : 0u;
    evaluate();
    cycle();

    model->penable = 1;
    evaluate();
    while (!model->pready)
        cycle();
}

void idle()
{
    model->psel = 0;
    model->penable = 0;
    model->pwrite = 0;
    model->paddr = 0;
    model->pwdata = 0;
    evaluate();
}

void bus_error(const char *kind, uint32_t offset)
{
    bus_errors++;
    std::printf("harness: pslverr on %s of 0x%02x at %.3f us\n", kind, offset, now_us());
}

// BUS FUNCTIONS OF THE DRIVER
uint32_t bus_read(void *, uint32_t offset)
{
    access(offset, false, 0u);
    uint32_t value = model->prdata;
    if (model->pslverr)
        bus_error("read", offset);
    cycle();
    idle();
    reads++;
    return value;
}

void bus_write(void *, uint32_t offset, uint32_t value)
{
    access(offset, true, value);
    if (model->pslverr)
        bus_error("write", offset);
    cycle();
    idle();
    writes++;

    if (offset == CEL_TARGET)
        target_writes++;
    if (offset == CEL_TARGET && target_writes == outage_write && outage_after_us >= 0.0) {
        outage_armed = true;
        outage_start = context->time() + static_cast<uint64_t>(std::llround(outage_after_us * ticks_per_us));
        outage_end = outage_start + static_cast<uint64_t>(std::llround(outage_us * ticks_per_us));
    }
}

void bus_wait(void *, uint32_t cycles)
{
    for (uint32_t count = 0; count < cycles; count++)
        cycle();
}

}  // namespace

extern "C" double bringup_time_us(void)
{
    return now_us();
}

extern "C" double bringup_plusarg(const char *name, double fallback)
{
    return plusarg(name, fallback);
}

int main(int argc, char **argv)
{
    context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    model = std::make_unique<Vcel_model>(context.get(), "cel_model");

    ticks_per_us = std::pow(10.0, -6 - context->timeprecision());
    double pclk_mhz = plusarg("pclk_mhz=", 100.0);
    double limit_us = plusarg("limit_us=", 20000.0);
    outage_after_us = plusarg("refloss_after_us=", -1.0);
    outage_us = plusarg("refloss_us=", 0.0);
    double write = plusarg("refloss_write=", 1.0);
    if (pclk_mhz < 1.0 || pclk_mhz != std::floor(pclk_mhz) || ticks_per_us / pclk_mhz < 2.0 || limit_us <= 0.0
        || outage_us < 0.0 || write < 1.0 || write != std::floor(write)) {
        std::fprintf(stderr, "harness: bad pclk_mhz, limit_us, refloss_us or refloss_write\n");
        return 2;
    }
    outage_write = static_cast<unsigned long>(write);
    pclk_half = static_cast<uint64_t>(std::llround(ticks_per_us / pclk_mhz / 2.0));
    next_edge = pclk_half;
    time_limit = static_cast<uint64_t>(std::llround(limit_us * ticks_per_us));

    // RESET
    model->rst_n = 0;
    model->pclk = 0;
    idle();
    for (int count = 0; count < 16; count++)
        cycle();
    model->rst_n = 1;
    evaluate();
    for (int count = 0; count < 16; count++)
        cycle();
    std::printf("harness: pclk %.0f MHz, reset released, program starts at %.3f us\n", pclk_mhz, now_us());
    std::fflush(stdout);

    // PROGRAM
    cel_t t;
    cel_attach(&t, bus_read, bus_write, bus_wait, nullptr, static_cast<uint32_t>(pclk_mhz));
    int result = bringup_main(&t);

    unsigned long model_errors = model->error_count;
    std::printf("harness: %lu reads, %lu writes, %lu bus errors, %lu pin changes, %lu model errors, finished at %.3f us\n",
                reads, writes, bus_errors, static_cast<unsigned long>(pin_lines), model_errors, now_us());
    bool outage_missed = outage_after_us >= 0.0 && (!outage_armed || context->time() < outage_end);
    if (outage_missed)
        std::printf("harness: the program ended before the reference outage was over\n");
    model->final();
    std::fflush(stdout);
    if (bus_errors != 0 || outage_missed || model_errors != 0)
        return 1;
    return result != 0 ? 1 : 0;
}
