// ----------------------------------------------------------------------------
// model_bus.cpp  APB master on the logic and loop model
// ----------------------------------------------------------------------------
#include "model_bus.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "Vfirmware_top.h"
#include "verilated.h"

namespace {

constexpr double   PCLK_NS     = 20.0;
constexpr unsigned WAIT_STATES = 1000;

}

// ----------------------------------------------------------------------------
// Clocking
// ----------------------------------------------------------------------------

struct ModelBus::Impl {
    VerilatedContext context;
    Vfirmware_top    top{&context};
    uint64_t         half      = 0;
    uint64_t         next_rise = 0;
    uint64_t         count     = 0;
    uint64_t         limit     = UINT64_MAX;

    // outputs as they stood just before the last rising edge
    bool     pready  = false;
    bool     pslverr = false;
    uint32_t prdata  = 0;

    // The model's plusargs are left at their defaults, so no argument of the
    // run reaches it.
    Impl()
    {
        static const char *arguments[] = {"bringup"};
        context.commandArgs(1, arguments);
        double per_ns = std::pow(10.0, -9 - context.timeprecision());
        half      = static_cast<uint64_t>(std::llround(PCLK_NS / 2 * per_ns));
        next_rise = half;
        top.pclk        = 0;
        top.presetn     = 0;
        top.psel        = 0;
        top.penable     = 0;
        top.pwrite      = 0;
        top.paddr       = 0;
        top.pwdata      = 0;
        top.curve_shift = 0.0;
        context.time(0);
        top.eval();
    }

    ~Impl() { top.final(); }

    void advance(uint64_t time)
    {
        while (top.eventsPending() && top.nextTimeSlot() < time) {
            context.time(top.nextTimeSlot());
            top.eval();
        }
        context.time(time);
    }

    void edge()
    {
        if (context.gotFinish()) {
            std::fprintf(stderr, "the model ended the simulation\n");
            std::exit(2);
        }
        advance(next_rise - half);
        top.pclk = 0;
        top.eval();
        advance(next_rise);
        pready  = top.pready;
        pslverr = top.pslverr;
        prdata  = top.prdata;
        top.pclk = 1;
        top.eval();
        next_rise += 2 * half;
        count++;
    }

    // setup phase, then access phase until pready
    int transfer(bool write, uint32_t offset, uint32_t data, uint32_t *value)
    {
        if (count >= limit || offset > 0xFF)
            return 1;
        top.psel    = 1;
        top.pwrite  = write;
        top.paddr   = offset & 0xFF;
        top.pwdata  = write ? data : 0;
        top.penable = 0;
        edge();
        top.penable = 1;
        unsigned waited = 0;
        do {
            edge();
        } while (!pready && ++waited < WAIT_STATES);
        top.psel    = 0;
        top.penable = 0;
        top.pwrite  = 0;
        if (!pready)
            return 1;
        if (value != nullptr)
            *value = prdata;
        return pslverr ? 1 : 0;
    }
};

// ----------------------------------------------------------------------------
// Interface
// ----------------------------------------------------------------------------

ModelBus::ModelBus() : impl(new Impl) {}

ModelBus::~ModelBus() = default;

void ModelBus::reset(unsigned cycles)
{
    impl->top.presetn = 0;
    for (unsigned k = 0; k < cycles; k++)
        impl->edge();
    impl->top.presetn = 1;
    for (unsigned k = 0; k < cycles; k++)
        impl->edge();
}

int ModelBus::read(uint32_t offset, uint32_t *value)
{
    return impl->transfer(false, offset, 0, value);
}

int ModelBus::write(uint32_t offset, uint32_t value)
{
    return impl->transfer(true, offset, value, nullptr);
}

void ModelBus::idle(uint64_t cycles)
{
    for (uint64_t k = 0; k < cycles && impl->count < impl->limit; k++)
        impl->edge();
}

void ModelBus::shift_curve(double hz)
{
    impl->top.curve_shift = hz;
}

Observation ModelBus::observe() const
{
    const Vfirmware_top &top = impl->top;
    return Observation{top.en != 0, top.locked != 0, top.irq != 0, top.ref_cycles,
                       top.fb_edges, top.calibrations, top.frequency};
}

void ModelBus::set_budget(uint64_t cycles)
{
    impl->limit = impl->count + cycles;
}

bool ModelBus::spent() const
{
    return impl->count >= impl->limit;
}

uint64_t ModelBus::cycles() const
{
    return impl->count;
}
