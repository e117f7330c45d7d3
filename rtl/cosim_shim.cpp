#include <cstdint>
#include <memory>

#include "verilated.h"
#include "Vsar_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

// d_cosim numbers the bits of each vector from its msb
constexpr unsigned input_bits = 19;
constexpr unsigned output_bits = 28;

struct Logic {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vsar_cosim> model;
    uint32_t reported = 0;
    unsigned full_reports = 0;
};

Logic *logic_of(co_info *info) { return static_cast<Logic *>(info->handle); }

void accept_input(co_info *info, unsigned index, Digital_t *value)
{
    if (index >= input_bits || value->state == UNKNOWN)
        return;

    Vsar_cosim *model = logic_of(info)->model.get();
    const uint32_t mask = 1u << (input_bits - 1 - index);
    if (value->state == ONE)
        model->in |= mask;
    else
        model->in &= ~mask;
}

// Every output is reported on the first two steps of each instance, first as
// resistive and then as strong. d_cosim drives an output only where the value
// differs from its own output store, which a new transient in the same ngspice
// process takes from reused memory, so a report that happens to match that
// memory would leave the node at the zero that INIT gave it. The resistive
// pass makes the strong one differ everywhere, and the bridges read the state
// alone.
void step(co_info *info)
{
    Logic *logic = logic_of(info);
    logic->model->eval();
    const uint32_t outputs = logic->model->out;

    for (unsigned index = 0; index < output_bits; ++index) {
        const unsigned shift = output_bits - 1 - index;
        const bool level = (outputs >> shift) & 1u;
        const bool changed = level != bool((logic->reported >> shift) & 1u);
        if (logic->full_reports < 2 || changed) {
            Digital_t value = {level ? ONE : ZERO, logic->full_reports == 0 ? RESISTIVE : STRONG};
            info->out_fn(info, index, &value);
        }
    }

    logic->reported = outputs;
    if (logic->full_reports < 2)
        ++logic->full_reports;
}

void cleanup(co_info *info)
{
    delete logic_of(info);
    info->handle = nullptr;
}

}  // namespace

// The state lives in the instance, never in statics, because ngspice keeps the
// library loaded from one transient to the next.
extern "C" void Cosim_setup(co_info *info)
{
    auto *logic = new Logic;
    logic->context = std::make_unique<VerilatedContext>();
    logic->model = std::make_unique<Vsar_cosim>(logic->context.get());

    info->handle = logic;
    info->in_count = input_bits;
    info->out_count = output_bits;
    info->inout_count = 0;
    info->in_fn = accept_input;
    info->step = step;
    info->cleanup = cleanup;
    info->method = After_input;
}
