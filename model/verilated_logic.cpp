#include "start.hpp"

#include "Venaclk_ctrl.h"
#include "verilated.h"

namespace model {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(new VerilatedContext), top_(new Venaclk_ctrl(context_.get())) {}

    ~VerilatedLogic() override { top_->final(); }

    LogicOutputs eval(const LogicInputs& inputs) override
    {
        top_->ref_clk = inputs.ref_clk;
        top_->fb_clk = inputs.fb_clk;
        top_->rst_n = inputs.rst_n;
        top_->slot = inputs.slot;
        top_->ready = inputs.ready;
        top_->closed = inputs.closed;
        top_->addr = inputs.addr & 0x7;
        top_->wdata = inputs.wdata;
        top_->we = inputs.we;
        top_->eval();

        LogicOutputs outputs;
        outputs.rdata = top_->rdata;
        outputs.band = top_->band;
        outputs.mod = top_->mod;
        outputs.bias_en = top_->bias_en;
        outputs.pre = top_->pre;
        outputs.mid = top_->mid;
        outputs.freeze = top_->freeze;
        outputs.clr = top_->clr;
        outputs.div_rst = top_->div_rst;
        outputs.en = top_->en;
        outputs.hold = top_->hold;
        outputs.lock = top_->lock;
        outputs.ref_lost = top_->ref_lost;
        outputs.cal_fail = top_->cal_fail;
        return outputs;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Venaclk_ctrl> top_;
};

}

std::unique_ptr<Logic> make_logic() { return std::make_unique<VerilatedLogic>(); }

}
