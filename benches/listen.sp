* binbal listen: binbal_ctrl in Icarus drives PD and LOWGAIN, 2.4 GHz tone at -40 dBm, ready against the envelope
.include cells/binbal.spice
.include benches/reference.spice

xdut rfin outp outn vcm pd lowgain iref vdd 0 binbal
vdd vdd 0 {vdd}

* bench reference on its own supply
vref vref 0 {vdd}
xref iref vref bench_reference

* -40 dBm available from 50 ohm is 6.3246 mV of EMF
vsrc src 0 dc 0 sin(0 6.3246m 2.4G)
rsrc src rfin 50
cloadp outp 0 100f
cloadn outn 0 100f
* mixer common mode, 0.6 V through its own 1 kohm
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k

* Requests
* Clock edges fall on multiples of 10 ns, and a request reaches pd or lowgain two edges after
* the edge that first samples it. listen is dropped during the first wake-up (PD low from 50 to
* 80 ns) and raised again, so PD is released for good at 120 ns and ready rises at 220 ns.
* low_gain then moves LOWGAIN at 240 ns, and ready rises again at 340 ns.
vclk clksrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clksrc clk 100
cclk clk 0 5f
vrst rstsrc 0 pulse(0 {vdd} 2n 100p 100p 1 2)
rrst rstsrc rst_n 100
crst rst_n 0 5f
vlisten listensrc 0 pwl(0 0 22n 0 22.1n {vdd} 52n {vdd} 52.1n 0 92n 0 92.1n {vdd})
rlisten listensrc listen 100
clisten listen 0 5f
vlowgain lowgainsrc 0 pulse(0 {vdd} 212n 100p 100p 1 2)
rlowgain lowgainsrc low_gain 100
clowgain low_gain 0 5f

* wake_cycles = 10 (1010), set during reset
vwake3 wake3src 0 pulse(0 {vdd} 1n 100p 100p 1 2)
rwake3 wake3src wake3 100
cwake3 wake3 0 5f
vwake2 wake2src 0 0
rwake2 wake2src wake2 100
cwake2 wake2 0 5f
vwake1 wake1src 0 pulse(0 {vdd} 1n 100p 100p 1 2)
rwake1 wake1src wake1 100
cwake1 wake1 0 5f
vwake0 wake0src 0 0
rwake0 wake0src wake0 100
cwake0 wake0 0 5f

* One threshold at half supply, because a window between in_low and in_high gives X, and a
* clock passing 0-x-1 makes two posedges in the RTL.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* binbal_ctrl as compiled by make cosim. The 250 ps output delay is about the clock-to-output
* delay of the kit's sg13g2_dfrbp_1 at typical.
.model listen_ctrl d_cosim simulation="ivlng" delay=250p sim_args=["$ROOT/build/ctrl/listen_ctrl.vvp"]

* bits go MSB first onto inputs[7:0] = {clk, rst_n, listen, low_gain, wake_cycles[3:0]}
actrl_in [clk rst_n listen low_gain wake3 wake2 wake1 wake0] [dclk drst dlisten dlow_gain dwake3 dwake2 dwake1 dwake0] ctrl_in
actrl [dclk drst dlisten dlow_gain dwake3 dwake2 dwake1 dwake0] [dpd_n dready dlowgain] listen_ctrl
actrl_out [dpd_n dready dlowgain] [pdctrl_n ready lowgainctrl] ctrl_out
* The wrapper sends pd inverted, so PD is high at the operating point, where d_cosim outputs
* are 0. It is turned back here rather than in the bridge, because a dac_bridge with out_low
* above out_high gave edges of about 20 ps instead of 200 ps.
epd pdctrl vdd pdctrl_n 0 -1
rpd pdctrl pd 500
rlowgainout lowgainctrl lowgain 500
cready ready 0 5f

.control
save v(outp) v(outn) v(pd) v(lowgain) v(ready)
tran 5p 342n 0 10p
let vdiff = v(outp) - v(outn)
let pdv = v(pd)
let lowgainv = v(lowgain)
let readyv = v(ready)
set wr_singlescale
set wr_vecnames
wrdata listen.txt vdiff pdv lowgainv readyv
.endc
.end
