Ansa modulator at +0.3 FS DC
.param uin=0.3
.include mod_common.spice
XIN inp inn host_input uin={uin} uicm={uicm}
.end
