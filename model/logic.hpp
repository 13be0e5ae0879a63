// Logic seen by the loop: the RTL under Verilator, or held controls
#pragma once

#include <memory>

#include "pllmodel.hpp"

namespace nsk {

struct RegInputs {
  bool en = false;
  bool we = false;
  unsigned addr = 0;
  unsigned wdata = 0;
};

class Logic {
 public:
  virtual ~Logic() = default;
  // Set one input and evaluate
  virtual void reset(bool asserted) = 0;
  virtual void ref_clk(bool level) = 0;
  virtual void fdiv(bool level) = 0;
  virtual void reg_clk(bool level) = 0;
  virtual void reg_inputs(const RegInputs& inputs) = 0;
  virtual void pfd_wide(bool level) = 0;  // the pulse-width window's reading
  virtual void rot_step(unsigned step) = 0;  // the receiver's step to the rotator, sampled on fdiv's rise
  virtual Controls outputs() const = 0;
  virtual unsigned rdata() const = 0;
  virtual bool clocked() const = 0;  // needs the clock edges at all
  virtual const Vnsk_logic* top() const { return nullptr; }
};

// The logic held by the caller
class FixedLogic : public Logic {
 public:
  void reset(bool) override {}
  void ref_clk(bool) override {}
  void fdiv(bool) override {}
  void reg_clk(bool) override {}
  void reg_inputs(const RegInputs&) override {}
  void pfd_wide(bool) override {}
  void rot_step(unsigned) override {}
  Controls outputs() const override { return controls; }
  unsigned rdata() const override { return 0; }
  bool clocked() const override { return false; }

  Controls controls;
};

std::unique_ptr<Logic> make_rtl_logic();

}  // namespace nsk
