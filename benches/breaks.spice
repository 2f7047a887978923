* Decision breakpoints

* Force timestep breakpoints through P1's rise and the decision, 15 to 46 ns after CLK rises.
* Without them, or with trtol above 2, the StrongARM's regeneration took long steps and decided
* against y2 (design note 36).
VBK1 bk1 0 pulse(0 1 {tclk/4+15n} 0.5n 0.5n 0.5n {tclk})
VBK2 bk2 0 pulse(0 1 {tclk/4+17n} 0.5n 0.5n 0.5n {tclk})
VBK3 bk3 0 pulse(0 1 {tclk/4+19n} 0.5n 0.5n 0.5n {tclk})
VBK4 bk4 0 pulse(0 1 {tclk/4+21n} 0.5n 0.5n 0.5n {tclk})
VBK5 bk5 0 pulse(0 1 {tclk/4+23n} 0.5n 0.5n 0.5n {tclk})
VBK6 bk6 0 pulse(0 1 {tclk/4+25n} 0.5n 0.5n 0.5n {tclk})
VBK7 bk7 0 pulse(0 1 {tclk/4+27n} 0.5n 0.5n 0.5n {tclk})
VBK8 bk8 0 pulse(0 1 {tclk/4+29n} 0.5n 0.5n 0.5n {tclk})
VBK9 bk9 0 pulse(0 1 {tclk/4+31n} 0.5n 0.5n 0.5n {tclk})
VBK10 bk10 0 pulse(0 1 {tclk/4+33n} 0.5n 0.5n 0.5n {tclk})
VBK11 bk11 0 pulse(0 1 {tclk/4+35n} 1n 1n 1n {tclk})
VBK12 bk12 0 pulse(0 1 {tclk/4+39n} 1n 1n 1n {tclk})
VBK13 bk13 0 pulse(0 1 {tclk/4+43n} 1n 1n 1n {tclk})
