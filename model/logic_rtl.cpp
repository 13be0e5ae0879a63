// The RTL, compiled by Verilator, stepped on its clock edges
#include <verilated.h>

#include "Vnsk_logic.h"
#include "logic.hpp"

namespace nsk {

namespace {

class RtlLogic : public Logic {
 public:
  RtlLogic() : context_(new VerilatedContext), top_(new Vnsk_logic(context_.get(), "nsk_logic")) {
    top_->rst_ni = 0;
    top_->ref_clk_i = 0;
    top_->fdiv_i = 0;
    top_->reg_clk_i = 0;
    top_->reg_en_i = 0;
    top_->reg_we_i = 0;
    top_->reg_addr_i = 0;
    top_->reg_wdata_i = 0;
    top_->pfd_wide_i = 0;
    top_->rot_step_i = 0;
    top_->eval();
  }
  ~RtlLogic() override { top_->final(); }

  void reset(bool asserted) override { step(top_->rst_ni, asserted ? 0 : 1); }
  void ref_clk(bool level) override { step(top_->ref_clk_i, level); }
  void fdiv(bool level) override { step(top_->fdiv_i, level); }
  void reg_clk(bool level) override { step(top_->reg_clk_i, level); }
  void pfd_wide(bool level) override { step(top_->pfd_wide_i, level); }
  void rot_step(unsigned step_bits) override { step(top_->rot_step_i, step_bits & 3u); }
  void reg_inputs(const RegInputs& inputs) override {
    top_->reg_en_i = inputs.en;
    top_->reg_we_i = inputs.we;
    top_->reg_addr_i = inputs.addr & 0xF;
    top_->reg_wdata_i = inputs.wdata & 0xFF;
    top_->eval();
  }

  Controls outputs() const override {
    Controls c;
    c.bias_en = top_->bias_en_o;
    c.preset = top_->preset_o;
    c.pfd_en = top_->pfd_en_o;
    c.div_rst = top_->div_rst_o;
    c.ring_start = top_->ring_start_o;
    c.band = top_->band_o;
    c.trim = top_->trim_o;
    c.lock = top_->lock_o;
    c.hold_en = top_->hold_en_o;
    return c;
  }
  unsigned rdata() const override { return top_->reg_rdata_o; }
  bool clocked() const override { return true; }
  const Vnsk_logic* top() const override { return top_.get(); }

 private:
  template <typename Port>
  void step(Port& port, unsigned level) {
    port = level;
    top_->eval();
  }

  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vnsk_logic> top_;
};

}  // namespace

std::unique_ptr<Logic> make_rtl_logic() { return std::make_unique<RtlLogic>(); }

}  // namespace nsk
