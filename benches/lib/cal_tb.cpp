// ----------------------------------------------------------------------------
// cal_tb.cpp  logic calibration on measured band frequencies
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <utility>
#include <vector>

#include "Vstiquad_logic.h"
#include "verilated.h"

namespace {

// times in fs
constexpr uint64_t REF_HALF = 4000000;
constexpr uint64_t APB_HALF = 10000000;
constexpr uint64_t NEVER    = UINT64_MAX;
constexpr int      BANDS    = 32;
constexpr int      TAPS     = 3;

// sequencer states
constexpr unsigned S_RC_SETTLE = 8;
constexpr unsigned S_FAIL      = 13;

[[noreturn]] void fatal(const char *format, ...)
{
    va_list arguments;
    va_start(arguments, format);
    std::fputs("%Fatal: cal_tb: ", stderr);
    std::vfprintf(stderr, format, arguments);
    std::fputc('\n', stderr);
    va_end(arguments);
    std::exit(1);
}

// ----------------------------------------------------------------------------
// Run settings
// ----------------------------------------------------------------------------

long plusarg_number(VerilatedContext &context, const char *name, long fallback)
{
    std::string prefix = std::string(name) + "=";
    std::string argument = context.commandArgsPlusMatch(prefix.c_str());
    if (argument.empty())
        return fallback;
    const char *text = argument.c_str() + prefix.size() + 1;
    char *end = nullptr;
    long value = std::strtol(text, &end, 10);
    if (end == text || *end != '\0')
        fatal("+%s%s is not a number", prefix.c_str(), text);
    return value;
}

// frequency of each band at vfrc_lo, vfrc_mid and vfrc_hi, 0 where not measured
std::vector<double> read_table(VerilatedContext &context)
{
    std::string argument = context.commandArgsPlusMatch("table=");
    if (argument.empty())
        fatal("no +table given");
    std::string path = argument.substr(7);
    FILE *file = std::fopen(path.c_str(), "r");
    if (file == nullptr)
        fatal("cannot open %s", path.c_str());
    std::vector<double> table(BANDS * TAPS);
    for (int row = 0; row < BANDS; row++) {
        int band;
        double *taps = &table[row * TAPS];
        if (std::fscanf(file, "%d %lf %lf %lf", &band, &taps[0], &taps[1], &taps[2]) != 4 || band != row)
            fatal("%s: line %d is not band %d and three frequencies", path.c_str(), row + 1, row);
    }
    std::fclose(file);
    return table;
}

// ----------------------------------------------------------------------------
// Clocks, oscillator and divider
// ----------------------------------------------------------------------------

// The reference (125 MHz), APB (50 MHz) and divider clocks run from one
// list of edges in fs. advance() sets the clocks of the next time step and
// leaves the step for the caller to evaluate, so the testbench reads the
// logic there as it stood before the edges. The bus signals are set only
// after that evaluation, so they take effect as nonblocking assignments
// would, and presetn is released before it, at the edge itself.
class Bench {
public:
    Bench(VerilatedContext &context, std::vector<double> table)
        : logic(&context), table(std::move(table))
    {
        logic.pclk       = 0;
        logic.refclk     = 0;
        logic.presetn    = 0;
        logic.psel       = 0;
        logic.penable    = 0;
        logic.pwrite     = 0;
        logic.paddr      = 0;
        logic.pwdata     = 0;
        logic.fb         = 0;
        logic.slip       = 0;
        logic.ramp_hi    = 0;
        logic.vctrl_low  = 0;
        logic.vctrl_high = 0;
    }

    Vstiquad_logic logic;
    int            cycle = 0;

    // @(posedge pclk) and @(posedge refclk)
    void run_to_apb_edge() { run_to_edge(apb_rose); }

    void run_to_ref_edge() { run_to_edge(ref_rose); }

    // ------------------------------------------------------------------------
    // APB
    // ------------------------------------------------------------------------

    uint32_t apb_transfer(uint8_t address, bool write, uint32_t data)
    {
        run_to_apb_edge();
        logic.eval();
        logic.psel   = 1;
        logic.pwrite = write;
        logic.paddr  = address;
        if (write)
            logic.pwdata = data;
        run_to_apb_edge();
        logic.eval();
        logic.penable = 1;
        do
            run_to_apb_edge();
        while (!logic.pready);
        if (write && logic.pslverr)
            fatal("APB write of %08x to %02x refused", unsigned(data), unsigned(address));
        uint32_t read = logic.prdata;
        logic.eval();
        logic.psel    = 0;
        logic.penable = 0;
        logic.pwrite  = 0;
        return read;
    }

    void apb_write(uint8_t address, uint32_t data) { apb_transfer(address, true, data); }

    uint32_t apb_read(uint8_t address) { return apb_transfer(address, false, 0); }

private:
    std::vector<double> table;
    uint64_t            now      = 0;
    uint64_t            apb_next = APB_HALF;
    uint64_t            ref_next = REF_HALF;
    uint64_t            fb_next  = NEVER;
    uint64_t            fb_half  = 0;
    bool                apb_rose = false;
    bool                ref_rose = false;

    void run_to_edge(const bool &rose)
    {
        do {
            logic.eval();
            advance();
        } while (!rose);
    }

    void advance()
    {
        now      = std::min({apb_next, ref_next, fb_next});
        apb_rose = false;
        ref_rose = false;
        if (now == apb_next) {
            logic.pclk = !logic.pclk;
            apb_rose   = logic.pclk;
            apb_next  += APB_HALF;
        }
        if (now == ref_next) {
            logic.refclk = !logic.refclk;
            ref_rose     = logic.refclk;
            ref_next    += REF_HALF;
        }
        if (now == fb_next) {
            logic.fb = !logic.fb;
            if (logic.fb)
                fb_next += fb_half;
            else
                start_period();
        }
        if (ref_rose && fb_next == NEVER)
            start_period();
        if (ref_rose)
            cycle++;
    }

    // The period is taken at each falling edge of the divider from the band,
    // tap and P before that edge. With en low the divider waits for en at
    // each rising reference edge.
    void start_period()
    {
        if (!logic.en) {
            fb_next = NEVER;
            return;
        }
        fb_half = half_period();
        fb_next = now + fb_half;
    }

    // Calibration ends before the force is first released, so vctrl always
    // sits on a tap and the oscillator runs at that tap's measured frequency.
    uint64_t half_period() const
    {
        if (!logic.frc || logic.frc_sel > 2)
            fatal("calibration released the force tap at cycle %d", cycle);
        double hz = table[logic.band * TAPS + logic.frc_sel];
        if (hz <= 0.0)
            fatal("band %d at tap %d was not measured", logic.band, logic.frc_sel);
        double period = 1e9 * (16 + logic.p) / hz;
        return static_cast<uint64_t>(std::llround(period / 2 * 1e6));
    }
};

}  // namespace

// ----------------------------------------------------------------------------
// Run, in the bring-up code's order
// ----------------------------------------------------------------------------

int main(int argc, char **argv)
{
    VerilatedContext context;
    context.commandArgs(argc, argv);
    long cycles  = plusarg_number(context, "cycles", 400000);
    long channel = plusarg_number(context, "channel", (26 << 13) | 3276);
    Bench bench(context, read_table(context));

    for (int k = 0; k < 4; k++)
        bench.run_to_apb_edge();
    bench.logic.presetn = 1;
    for (int k = 0; k < 4; k++)
        bench.run_to_apb_edge();

    bench.apb_write(0x0C, (2048u << 16) | 4096u);
    bench.apb_write(0x10, 705);
    bench.apb_write(0x08, 3);
    bench.apb_write(0x1C, 0x1F);
    bench.apb_write(0x04, static_cast<uint32_t>(channel));
    bench.apb_write(0x18, 0x1F);
    bench.apb_write(0x00, 1);

    // ends when the trim is written and the RC ramp is next, or on a failure
    uint32_t status;
    for (;;) {
        status = bench.apb_read(0x14);
        unsigned state = status & 0xF;
        if (state == S_RC_SETTLE || state == S_FAIL || bench.cycle >= cycles)
            break;
        for (int k = 0; k < 64; k++)
            bench.run_to_ref_edge();
    }

    unsigned band = (status >> 11) & 0x1F;
    std::printf("state = %u\n",      status & 0xF);
    std::printf("cal_fail = %u\n",   (status >> 6) & 1);
    std::printf("fail_cause = %u\n", (status >> 7) & 0xF);
    std::printf("band = %u\n",       band);
    uint32_t value = bench.apb_read(static_cast<uint8_t>(0x80 + 4 * band));
    std::printf("trim = %u\n",       value & 0x3F);
    std::printf("trim_valid = %u\n", (value >> 8) & 1);
    value = bench.apb_read(0x20);
    std::printf("band_count = %u\n", value & 0x3FFF);
    value = bench.apb_read(0x24);
    std::printf("chord_low = %u\n",  value & 0xFFFF);
    std::printf("chord_high = %u\n", value >> 16);
    std::printf("cycles = %d\n",     bench.cycle);
    bench.logic.final();
    return 0;
}
