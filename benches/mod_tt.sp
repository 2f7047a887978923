Ansa modulator at -0.5 FS DC
.param uin=-0.5
.include mod_common.spice
XIN inp inn host_input uin={uin} uicm={uicm}
.end
