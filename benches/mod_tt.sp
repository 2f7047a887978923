Ansa whole modulator at typical: DC input at -0.5 of full scale, 32 + 256 cycles
* Rows: modulator_tt (mean_error), supply_current (idd_ua). Transistors throughout.
.param uin=-0.5
.include mod_common.spice
XIN inp inn host_input uin={uin} uicm={uicm}
.end
