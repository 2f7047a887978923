Ansa whole modulator: DC input at +0.3 of full scale, 32 + 256 cycles, every corner and mismatch
* Rows: dc_mean_corners and dc_mean_mismatch (mean_error). Transistors throughout.
.param uin=0.3
.include mod_common.spice
XIN inp inn host_input uin={uin} uicm={uicm}
.end
