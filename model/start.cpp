#include "start.hpp"

namespace model {

namespace {

constexpr std::uint8_t modulus_register = 1;
constexpr int reset_modulus = 10;
constexpr int reset_cycles = 4;

}

Controls controls_of(const LogicOutputs& outputs)
{
    Controls controls;
    controls.band = outputs.band & 0xf;
    controls.modulus = (outputs.mod & 0x7) + 5;
    controls.bias_en = outputs.bias_en;
    controls.pre = outputs.pre;
    controls.mid = outputs.mid;
    controls.freeze = outputs.freeze;
    controls.clr = outputs.clr;
    controls.div_rst = outputs.div_rst;
    controls.en = outputs.en;
    return controls;
}

ColdStart cold_start(const Params& params, Logic& logic, int n, int limit_cycles, const StartObserver& observer,
                     double release_phase)
{
    if (n < 10 || n > 20 || n % 2)
        throw InputError("N must be even, 10 to 20");
    if (release_phase >= 1)
        throw InputError("the divider's phase at release must be below 1");
    Loop loop(params, params.vdd, params.vdd);
    LogicInputs inputs;
    LogicOutputs outputs;
    double opened = never;
    bool written = n / 2 == reset_modulus;
    bool released = false;

    const auto sense = [&]() {
        inputs.slot = loop.slot();
        inputs.ready = loop.ready();
        inputs.closed = loop.closed();
        inputs.fb_clk = loop.fb();
    };
    const auto evaluate = [&]() {
        sense();
        const bool clear = outputs.clr;
        outputs = logic.eval(inputs);
        if (controls_of(outputs).modulus < 5 || controls_of(outputs).modulus > 10)
            throw ModelError("logic drives mod = " + std::to_string(outputs.mod) + ", outside M = 5 to 10");
        loop.apply(controls_of(outputs));
        if (inputs.rst_n && clear && !outputs.clr && !released) {
            released = true;
            if (release_phase >= 0)
                loop.restart_divider(release_phase);
        }
        if (observer)
            observer(loop, outputs);
        if (inputs.rst_n && outputs.en && opened == never)
            opened = loop.time();
    };

    // reset held over a few reference cycles, the analog frozen at t = 0
    inputs.rst_n = false;
    for (int i = 0; i < reset_cycles; ++i) {
        inputs.ref_clk = true;
        evaluate();
        inputs.ref_clk = false;
        evaluate();
    }
    inputs.rst_n = true;
    evaluate();

    // reference edges, the fb edges in between from the ring
    const double period = 1 / params.fref;
    const auto on_fb = [&](const FbEdge&) { evaluate(); };
    for (int k = 1; k <= limit_cycles; ++k) {
        loop.run_to((k - 0.5) * period, on_fb);
        inputs.ref_clk = false;
        evaluate();

        loop.run_to(k * period, on_fb);
        loop.ref_rise();
        inputs.ref_clk = true;

        // write M only once div_rst has fallen, because the registers drop writes while the ref
        // domain is still in reset
        const bool write = !written && !outputs.div_rst;
        if (write) {
            inputs.we = true;
            inputs.addr = modulus_register;
            inputs.wdata = std::uint8_t(n / 2);
        }
        evaluate();
        inputs.we = false;
        if (write) {
            if (outputs.rdata != n / 2)
                throw ModelError("the logic did not take M = " + std::to_string(n / 2));
            written = true;
        }

        if (outputs.cal_fail)
            return {false, true, loop.time(), loop.controls().band, loop.vctl()};
        if (opened != never)
            return {true, false, opened, loop.controls().band, loop.vctl()};
    }
    return {false, false, loop.time(), loop.controls().band, loop.vctl()};
}

}
