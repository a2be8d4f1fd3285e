// ----------------------------------------------------------------------------
// bringup.cpp  scripted bring-up of the C code on the loop model
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include "model_bus.h"

extern "C" {
#include "stiquad.h"
#include "stiquad_regs.h"
}

namespace {

constexpr uint64_t STEP_BUDGET         = 400000;
constexpr uint32_t WINDOW_CYCLES       = 8192;
constexpr uint64_t WINDOW_APB_CYCLES   = WINDOW_CYCLES * 8 / 20 + 1;
constexpr double   REF_HZ              = 125e6;
constexpr double   FREQUENCY_TOLERANCE = 1e-3;
constexpr double   CURVE_SHIFT_HZ      = -40e6;
constexpr uint32_t LOSS_POLLS          = 200;
constexpr uint32_t POLL_US             = 20;

const uint32_t CHANNEL_3300 = (26u << 13) | 3276u;
const uint32_t CHANNEL_3247 = (25u << 13) | 8027u;

// ----------------------------------------------------------------------------
// Bus functions for the C code
// ----------------------------------------------------------------------------

int bus_read(void *context, uint32_t offset, uint32_t *value)
{
    return static_cast<ModelBus *>(context)->read(offset, value);
}

int bus_write(void *context, uint32_t offset, uint32_t value)
{
    return static_cast<ModelBus *>(context)->write(offset, value);
}

void bus_delay(void *context, uint32_t microseconds)
{
    static_cast<ModelBus *>(context)->idle(uint64_t(microseconds) * ModelBus::CYCLES_PER_US);
}

double channel_hz(uint32_t word)
{
    return REF_HZ * (STQ_CHANNEL_NINT(word) + STQ_CHANNEL_FRAC(word) / double(STQ_MODULUS));
}

uint32_t word(uint32_t nint, uint32_t frac)
{
    return (nint << 13) | frac;
}

// ----------------------------------------------------------------------------
// Run state and checks
// ----------------------------------------------------------------------------

struct Run {
    ModelBus                 bus;
    stiquad_bus              hal{};
    stiquad_dev              dev{};
    uint32_t                 calibrations = 0;
    std::vector<std::string> faults;
    std::string              detail;

    Run()
    {
        hal.context  = &bus;
        hal.read     = bus_read;
        hal.write    = bus_write;
        hal.delay_us = bus_delay;
    }

    void expect(bool condition, const std::string &what)
    {
        if (!condition)
            faults.push_back(what);
    }

    void expect_code(const char *call, int code, int wanted)
    {
        expect(code == wanted, std::string(call) + " returned " + stiquad_error_name(code)
                               + ", expected " + stiquad_error_name(wanted));
    }

    // Seen from the model, not from the C code: the loop is locked with the
    // divider at the reference, the oscillator is on the channel, CHANNEL
    // holds it, and the logic calibrated as often as the steps asked.
    void expect_on_channel(uint32_t channel)
    {
        Observation before = bus.observe();
        expect(before.en && before.locked, "the logic is not locked");
        bus.idle(WINDOW_APB_CYCLES);
        Observation after = bus.observe();
        int64_t edges  = int64_t(after.fb_edges - before.fb_edges);
        int64_t cycles = int64_t(after.ref_cycles - before.ref_cycles);
        expect(after.locked, "lock dropped in the divider window");
        expect(std::llabs(edges - cycles) <= 1,
               std::to_string(edges) + " divider edges in " + std::to_string(cycles)
               + " reference cycles");
        double error = after.frequency / channel_hz(channel) - 1.0;
        expect(std::fabs(error) <= FREQUENCY_TOLERANCE,
               "oscillator " + std::to_string(after.frequency / 1e6) + " MHz against the channel's "
               + std::to_string(channel_hz(channel) / 1e6) + " MHz");
        uint32_t value = 0;
        expect(bus.read(STQ_REG_CHANNEL, &value) == 0 && (value & STQ_CHANNEL_MASK) == channel,
               "CHANNEL reads " + std::to_string(value));
        expect(after.calibrations == calibrations,
               std::to_string(after.calibrations) + " calibrations, expected "
               + std::to_string(calibrations));
    }

    void note_calibration()
    {
        const stiquad_result &result = dev.result;
        detail = "band " + std::to_string(result.band) + " (" + std::to_string(result.band_count)
               + " edges), trim " + std::to_string(result.trim)
               + ", ctrim " + std::to_string(result.ctrim) + ", ramp "
               + std::to_string(result.ramp_count);
    }
};

// ----------------------------------------------------------------------------
// Steps
// ----------------------------------------------------------------------------

void power_up(Run &run)
{
    stiquad_config config;
    stiquad_default_config(&config);
    config.channel = CHANNEL_3300;
    run.expect_code("stiquad_power_up", stiquad_power_up(&run.dev, &run.hal, &config), STQ_OK);
    run.calibrations++;
    run.note_calibration();
    run.expect_on_channel(CHANNEL_3300);
}

void channel_change(Run &run)
{
    run.expect_code("stiquad_set_channel", stiquad_set_channel(&run.dev, CHANNEL_3247), STQ_OK);
    run.calibrations++;
    run.note_calibration();
    run.expect_on_channel(CHANNEL_3247);
}

// Out-of-range words are refused before any bus access
void channel_out_of_range(Run &run)
{
    const uint32_t words[] = {word(27, 100), word(25, 4913), word(26, 7209), word(26, 8191),
                              stiquad_channel_word(32, 0), stiquad_channel_word(26, 8192)};
    for (uint32_t bad : words) {
        uint64_t before = run.bus.cycles();
        run.expect_code("stiquad_set_channel", stiquad_set_channel(&run.dev, bad),
                        STQ_ERR_CHANNEL_RANGE);
        run.expect(run.bus.cycles() == before, "the bus was used for an out-of-range word");
    }
    run.expect(stiquad_channel_valid(word(25, 4914)) && stiquad_channel_valid(word(26, 7208)),
               "a channel at the edge of the range is refused");
    run.expect_code("stiquad_check_lock", stiquad_check_lock(&run.dev), STQ_OK);
    run.expect_on_channel(CHANNEL_3247);
}

// Words written past the C code must be refused by the logic and reported
void channel_rejected(Run &run)
{
    const uint32_t words[] = {word(27, 100), word(25, 4913), word(26, 7209), word(26, 8191)};
    for (uint32_t bad : words) {
        run.expect(run.bus.write(STQ_REG_CHANNEL, bad) == 0, "CHANNEL write raised pslverr");
        run.expect_code("stiquad_check_lock", stiquad_check_lock(&run.dev),
                        STQ_ERR_CHANNEL_REJECTED);
    }
    run.expect_on_channel(CHANNEL_3247);
}

void channel_return(Run &run)
{
    run.expect_code("stiquad_set_channel", stiquad_set_channel(&run.dev, CHANNEL_3300), STQ_OK);
    run.calibrations++;
    run.note_calibration();
    run.expect_code("stiquad_check_lock", stiquad_check_lock(&run.dev), STQ_OK);
    run.expect_on_channel(CHANNEL_3300);
}

// Every tuning curve of the model drops by 40 MHz, beyond what the filter
// can pull, so the lock detector must flag a loss.
void loss_of_lock(Run &run)
{
    run.bus.shift_curve(CURVE_SHIFT_HZ);
    int code = STQ_OK;
    uint32_t poll = 0;
    for (; poll < LOSS_POLLS && code == STQ_OK; poll++) {
        run.bus.idle(uint64_t(POLL_US) * ModelBus::CYCLES_PER_US);
        code = stiquad_check_lock(&run.dev);
    }
    run.expect_code("stiquad_check_lock", code, STQ_ERR_LOSS);
    run.expect(run.dev.result.loss_cause >= 1 && run.dev.result.loss_cause <= 3,
               "loss cause " + std::to_string(run.dev.result.loss_cause));
    run.expect(run.bus.observe().calibrations == run.calibrations,
               "the logic recalibrated without being asked");
    run.detail = "loss cause " + std::to_string(run.dev.result.loss_cause) + " after "
               + std::to_string(poll * POLL_US) + " us";
}

void relock(Run &run)
{
    run.expect_code("stiquad_relock", stiquad_relock(&run.dev), STQ_OK);
    run.calibrations++;
    run.note_calibration();
    run.expect_on_channel(CHANNEL_3300);
}

void power_down(Run &run)
{
    run.expect_code("stiquad_power_down", stiquad_power_down(&run.dev), STQ_OK);
    Observation seen = run.bus.observe();
    run.expect(!seen.en && !seen.locked, "the analog blocks are still enabled or locked");
}

struct Step {
    const char *name;
    void (*body)(Run &);
};

const Step STEPS[] = {
    {"power_up",             power_up},
    {"channel_change",       channel_change},
    {"channel_out_of_range", channel_out_of_range},
    {"channel_rejected",     channel_rejected},
    {"channel_return",       channel_return},
    {"loss_of_lock",         loss_of_lock},
    {"relock",               relock},
    {"power_down",           power_down},
};

constexpr int STEP_COUNT = int(sizeof STEPS / sizeof STEPS[0]);

}

// ----------------------------------------------------------------------------
// Main
// ----------------------------------------------------------------------------

int main(int argc, char **argv)
{
    int steps = STEP_COUNT;
    if (argc == 3 && std::strcmp(argv[1], "--steps") == 0) {
        char *end = nullptr;
        steps = int(std::strtol(argv[2], &end, 10));
        if (*end != '\0' || steps < 1 || steps > STEP_COUNT) {
            std::fprintf(stderr, "--steps takes 1 to %d\n", STEP_COUNT);
            return 2;
        }
    } else if (argc != 1) {
        std::fprintf(stderr, "usage: %s [--steps N]\n", argv[0]);
        return 2;
    }

    Run run;
    run.bus.reset(4);

    int failures = 0;
    for (int k = 0; k < steps; k++) {
        const Step &step = STEPS[k];
        run.faults.clear();
        run.detail.clear();
        uint32_t start = run.bus.observe().ref_cycles;
        run.bus.set_budget(STEP_BUDGET);
        step.body(run);
        if (run.bus.spent())
            run.faults.push_back("ran past its budget of " + std::to_string(STEP_BUDGET)
                                 + " APB cycles");
        uint32_t cycles = run.bus.observe().ref_cycles - start;
        std::printf("step %s: %s in %u reference cycles%s%s\n", step.name,
                    run.faults.empty() ? "pass" : "FAIL", cycles,
                    run.detail.empty() ? "" : ", ", run.detail.c_str());
        for (const std::string &fault : run.faults)
            std::printf("    %s\n", fault.c_str());
        if (!run.faults.empty())
            failures++;
    }

    std::printf("steps = %d\n", steps);
    std::printf("failures = %d\n", failures);
    return 0;
}
