Ansa modulator on a DC staircase
.include mod_common.spice
* Tighten reltol: at 1e-3 the solver's charge error in int1 (about 5e-4 FS a cycle at ff_hot)
* leaves the integral nonlinearity unresolved against its 1.5e-4 FS limit (design note 45).
.options reltol=1e-4

* seven levels from -0.7363 to +0.7637 FS, 38 cycles each after 22 settling cycles
* Offset the levels from the rational ones, where the loop locks into short idle patterns:
* stair_post separates int1's step error from each level's DC error, which needs varied patterns.
.param ulo={-0.75+0.0137} ustep=0.25
* Each step lands in the middle of P2, while the input switches are open.
.param t1={60*tclk} t2={98*tclk} t3={136*tclk} t4={174*tclk} t5={212*tclk} t6={250*tclk}
.subckt stair_input INP INN
VIP ip 0 pwl(0 {vcm+ulo*vref/2}
+ {t1} {vcm+ulo*vref/2} {t1+5n} {vcm+(ulo+1*ustep)*vref/2}
+ {t2} {vcm+(ulo+1*ustep)*vref/2} {t2+5n} {vcm+(ulo+2*ustep)*vref/2}
+ {t3} {vcm+(ulo+2*ustep)*vref/2} {t3+5n} {vcm+(ulo+3*ustep)*vref/2}
+ {t4} {vcm+(ulo+3*ustep)*vref/2} {t4+5n} {vcm+(ulo+4*ustep)*vref/2}
+ {t5} {vcm+(ulo+4*ustep)*vref/2} {t5+5n} {vcm+(ulo+5*ustep)*vref/2}
+ {t6} {vcm+(ulo+5*ustep)*vref/2} {t6+5n} {vcm+(ulo+6*ustep)*vref/2})
VIN in 0 pwl(0 {vcm-ulo*vref/2}
+ {t1} {vcm-ulo*vref/2} {t1+5n} {vcm-(ulo+1*ustep)*vref/2}
+ {t2} {vcm-(ulo+1*ustep)*vref/2} {t2+5n} {vcm-(ulo+2*ustep)*vref/2}
+ {t3} {vcm-(ulo+2*ustep)*vref/2} {t3+5n} {vcm-(ulo+3*ustep)*vref/2}
+ {t4} {vcm-(ulo+3*ustep)*vref/2} {t4+5n} {vcm-(ulo+4*ustep)*vref/2}
+ {t5} {vcm-(ulo+4*ustep)*vref/2} {t5+5n} {vcm-(ulo+5*ustep)*vref/2}
+ {t6} {vcm-(ulo+5*ustep)*vref/2} {t6+5n} {vcm-(ulo+6*ustep)*vref/2})
RIP ip INP 10k
RIN in INN 10k
CPIP INP 0 2p
CPIN INN 0 2p
.ends stair_input

XIN inp inn stair_input
.end
