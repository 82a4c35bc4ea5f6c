* Oscillator and divider stand-in of the loop's settling run
*
* A bench part, not a circuit of the IP: the settling run replaces vccs, ring, obuf and the
* divider by this block so that its time steps follow the reference, not the 800 MHz ring. The
* loop bench fits it at each corner to the oscillator runs of the chosen band (frequency against
* vctrl, a quadratic about the preset) and to the whole core's free run (frequency and the high
* time of fb_clk), and it divides by 16 as the divider bench counts. The vccs stays on
* transistors in the settling run, so vctrl carries its real gate load.

* Phase of fb_clk in cycles on a 1 F integrator, so that 1 V is one fb_clk period. Until
* t_release the stand-in runs at f_target exactly, so its phase at release is known; from then
* on it follows vctrl.
.subckt loop_oscillator vctrl fb_clk
+ vdd=1.8 f_target=800e6 f_preset=800e6 gain=600e6 curve=0 v_preset=0.9 t_release=1 divide=16
+ duty=0.5 sharp=150
cphase phase 0 1
bphase 0 phase i = {f_target/divide} + ({f_preset - f_target} + {gain}*(v(vctrl) - {v_preset})
+ + {curve}*(v(vctrl) - {v_preset})^2) / {divide} * u(time - {t_release})

* Rising edge at each whole cycle, falling edge duty cycles later
bedge drive 0 v = {vdd/2} * (1 + tanh({sharp}*(cos(2*pi*(v(phase) - {duty/2})) - {cos(pi*duty)})))

* Shape the edge on 10 pF, whose charge makes the time-step control resolve it, and drive
* fb_clk through 1 kohm as the controls are driven
rshape drive shaped 10
cshape shaped 0 10p
rout shaped fb_clk 1k
.ends loop_oscillator
