Ansa modulator with a -6 dBFS tone
* Start the tone at the first sampling instant (CLK falling), as the model's does.
.param uin=0
.include ../benches/mod_common.spice

* Run at reltol 1e-4 over 16 + 64 cycles: at 1e-3 the transistors' one-cycle residual of int1
* (about 0.4 mV rms) is resolved only to about 0.1 mV (R28).
.param ncyc_settle=16 ncyc_meas=64
.options reltol=1e-4

XIN inp inn host_input_sine uamp=0.5 ufreq=1k tdel={0.75*tclk}
.end
