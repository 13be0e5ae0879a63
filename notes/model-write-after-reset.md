# Model: the enable write lost right after reset release

The first cold start of the model with the RTL (provisional tables, 250 MHz, 2026-12-22) wrote CTRL on the
first reg_clk rising edge after rst_ni rose. The RTL never left reset: bias_en stayed low, vctrl stayed at 0 V
and the run ended unlocked at 20 µs. Cause: the register domain leaves reset through a two-flop reset
synchroniser, so a write on the first edges after release lands while the registers are still held. Fix: the
cold start (and the trim look-up) idle four reg_clk cycles after reset release before the first write, as
bring-up code must; the model's README says so. With that the same run locked in 2.8 µs.
