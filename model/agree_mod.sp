Ansa model agreement: the whole modulator with a -6 dBFS 1 kHz tone, 32 + 256 cycles
* The tone starts at the first sampling instant (CLK falling, 0.75 tclk), as the model's does.
.param uin=0
.include ../benches/mod_common.spice
XIN inp inn host_input_sine uamp=0.5 ufreq=1k tdel={0.75*tclk}
.end
