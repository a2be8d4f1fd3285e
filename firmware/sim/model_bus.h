// ----------------------------------------------------------------------------
// model_bus.h  APB master on the logic and loop model
// ----------------------------------------------------------------------------
#ifndef MODEL_BUS_H
#define MODEL_BUS_H

#include <cstdint>
#include <memory>

struct Observation {
    bool     en;
    bool     locked;
    bool     irq;
    uint32_t ref_cycles;
    uint32_t fb_edges;
    uint32_t calibrations;
    double   frequency;
};

class ModelBus {
public:
    ModelBus();
    ~ModelBus();

    void reset(unsigned cycles);

    // 0, or 1 for pslverr, a transfer that never completes or a spent budget
    int read(uint32_t offset, uint32_t *value);
    int write(uint32_t offset, uint32_t value);

    void idle(uint64_t cycles);
    void shift_curve(double hz);
    Observation observe() const;

    // Past the budget every access fails and every idle returns at once, so
    // that a step that never ends still hands back to its caller.
    void set_budget(uint64_t cycles);
    bool spent() const;
    uint64_t cycles() const;

    static constexpr uint32_t CYCLES_PER_US = 50;

private:
    struct Impl;
    std::unique_ptr<Impl> impl;
};

#endif
