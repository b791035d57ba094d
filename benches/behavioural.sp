* Behavioural loop parts

* Oscillate and divide
* The divided phase, in cycles, integrates f(vctrl)/n on a linear node, so trap integrates it without the
* frequency warp of an oscillator model and long steps between edges stay accurate. f is a cubic in GHz about v0,
* fitted to the ring at the corner.
.subckt vco_model vctrl fb vdd vss n=18 v0=0.35 c0=4.5 c1=3.4 c2=0 c3=0 width=0.1
Bphase vss phase I = 1m*({c0} + {c1}*(v(vctrl)-{v0}) + {c2}*(v(vctrl)-{v0})^2 + {c3}*(v(vctrl)-{v0})^3)/{n}
Cphase phase vss 1p
Bedge drive vss V = 0.5*v(vdd)*(1 + tanh(sin(2*pi*v(phase))/{width}))
Rout drive edge 200
Cedge edge vss 0.5f

* Hold the step short ahead of each edge
* The settling run steps at up to 100 ps between edges, and a step of 11 ps or more that ends close to a feedback
* edge can stop it on a time step too small. Each guard node ripples at 80 ps from about 100 ps before each
* whole and half cycle of the phase to 40 ps after, and at 160 ps from about 300 ps before, and the step control
* follows the ripple with steps of about 5 ps and 10 ps. The three nodes are a third of a period apart, so one of
* them always has a steep ripple. Nothing else is connected to them.
Bguard0 guard0 vss V = 1 + 1e4*(sin(2*pi*time/80p)*exp((cos(4*pi*(v(phase)+0.0025)) - 1)/0.00526)
+ + sin(2*pi*time/160p)*exp((cos(4*pi*(v(phase)+0.0225)) - 1)/0.0387))
Bguard1 guard1 vss V = 1 + 1e4*(sin(2*pi*time/80p + pi/3)*exp((cos(4*pi*(v(phase)+0.0025)) - 1)/0.00526)
+ + sin(2*pi*time/160p + pi/3)*exp((cos(4*pi*(v(phase)+0.0225)) - 1)/0.0387))
Bguard2 guard2 vss V = 1 + 1e4*(sin(2*pi*time/80p + 2*pi/3)*exp((cos(4*pi*(v(phase)+0.0025)) - 1)/0.00526)
+ + sin(2*pi*time/160p + 2*pi/3)*exp((cos(4*pi*(v(phase)+0.0225)) - 1)/0.0387))
Cguard0 guard0 vss 1e-18
Cguard1 guard1 vss 1e-18
Cguard2 guard2 vss 1e-18

* Buffer the edge as the divider does
* A transistor stage gives fb a real edge. Straight from the source, the edge stopped the PFD's transient on a
* time step too small whenever steps were longer than 10 ps.
Nb1 edge_b edge vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7
Nb2 edge_b edge vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7
Nb3 fb edge_b vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7
Nb4 fb edge_b vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7
Cedge_b edge_b vss 0.15f
.ends vco_model

* Hold the step short around the reference edges and the start
* As the oscillator's guard, from about 40 ps before each edge of the reference source to 120 ps after, and in
* the first 200 ps, where the limiter's count latch resolves from the operating point.
.subckt reference_guard vss first=1.6n period=4n
Bguard0 guard0 vss V = 1 + 1e4*sin(2*pi*time/80p)
+ * (exp((cos(4*pi*(time-{first}-40p)/{period}) - 1)/0.0077) + exp(-(time/100p)^2))
Bguard1 guard1 vss V = 1 + 1e4*sin(2*pi*time/80p + pi/3)
+ * (exp((cos(4*pi*(time-{first}-40p)/{period}) - 1)/0.0077) + exp(-(time/100p)^2))
Bguard2 guard2 vss V = 1 + 1e4*sin(2*pi*time/80p + 2*pi/3)
+ * (exp((cos(4*pi*(time-{first}-40p)/{period}) - 1)/0.0077) + exp(-(time/100p)^2))
Cguard0 guard0 vss 1e-18
Cguard1 guard1 vss 1e-18
Cguard2 guard2 vss 1e-18
.ends reference_guard

* Compare phases
.model model_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model model_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model model_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model model_and d_and(rise_delay=50p fall_delay=1p)
.model model_high d_pullup(load=1p)
.subckt pfd_model ref fb up dn vdd vss
Ahigh one model_high
Aref [ref fb] [ref_digital fb_digital] model_adc
Aup one ref_digital null reset up_digital null model_dff
Adn one fb_digital null reset dn_digital null model_dff
Areset [up_digital dn_digital] reset model_and
Aout [up_digital dn_digital] [up dn] model_dac
.ends pfd_model

* Pump an ideal current
.subckt pump_model up dn pump_out vdd vss ip=10u
Bpump vss pump_out I = {ip}*(v(up) - v(dn))/v(vdd)
.ends pump_model
