Ansa modulator with a -6 dBFS tone
* Start the tone at the first sampling instant (CLK falling), as the model's does.
.param uin=0
.include ../benches/mod_common.spice
XIN inp inn host_input_sine uamp=0.5 ufreq=1k tdel={0.75*tclk}
.end
