* ----------------------------------------------------------------------------
* phases.spice                 bench clock phases through 50 ohm
* ----------------------------------------------------------------------------
* The including deck sets period and clock0, the start of the first PH1.

.param gap    = 5n
.param delay  = 1.5n
.param edge   = 0.2n
.param high   = {period / 2 - gap - edge}
vph1    ph1_source   0 pulse(0 {vdd} {clock0 + gap} {edge} {edge} {high} {period})
vph1b   ph1b_source  0 pulse({vdd} 0 {clock0 + gap} {edge} {edge} {high} {period})
vph1d   ph1d_source  0 pulse(0 {vdd} {clock0 + gap} {edge} {edge} {high + delay} {period})
vph1db  ph1db_source 0 pulse({vdd} 0 {clock0 + gap} {edge} {edge} {high + delay} {period})
vph2    ph2_source   0 pulse(0 {vdd} {clock0 + period / 2 + gap} {edge} {edge} {high} {period})
vph2b   ph2b_source  0 pulse({vdd} 0 {clock0 + period / 2 + gap} {edge} {edge} {high} {period})
vph2d   ph2d_source  0 pulse(0 {vdd} {clock0 + period / 2 + gap} {edge} {edge} {high + delay} {period})
vph2db  ph2db_source 0 pulse({vdd} 0 {clock0 + period / 2 + gap} {edge} {edge} {high + delay} {period})
rph1    ph1_source   ph1   50
rph1b   ph1b_source  ph1b  50
rph1d   ph1d_source  ph1d  50
rph1db  ph1db_source ph1db 50
rph2    ph2_source   ph2   50
rph2b   ph2b_source  ph2b  50
rph2d   ph2d_source  ph2d  50
rph2db  ph2db_source ph2db 50
