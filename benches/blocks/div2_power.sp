div2 supply current by device group behind the LO buffer

Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo vdd vlo 0
Vdiv vdd vdiv 0
Iib vlo ib 20u
Iib_div vdd ib_div 20u

* LO1 1.6 GHz square wave from 0 V, 40 ps 10-90 edges, 50 ohm per side
Vsp sp 0 pwl(0 0 25p 0.3 287.5p 0.3 337.5p -0.3 600p -0.3 650p 0.3) r=25p
Vsn sn 0 pwl(0 0 25p -0.3 287.5p -0.3 337.5p 0.3 600p 0.3 650p -0.3) r=25p
Rsp sp lo_in_p 50
Rsn sn lo_in_n 50

* place the blocks, the quad's LO load and the real IF mixers
xbuf vlo vss vlo ib lo_in_p lo_in_n lo_p lo_n lo_buffer
xqp lo_p vss cap_cmim w=8.1e-6 l=8.1e-6 m=1
xqn lo_n vss cap_cmim w=8.1e-6 l=8.1e-6 m=1
xdiv vdiv vss vdiv ib_div lo_p lo_n i_p i_n q_p q_n div2
Vsip i_p mi_p 0
Vsin i_n mi_n 0
Vsqp q_p mq_p 0
Vsqn q_n mq_n 0
xmi vss vdd vdd mi_p mi_n vb bbi_p bbi_n if_mixer
xmq vss vdd vdd mq_p mq_n vb bbq_p bbq_n if_mixer

* add the wire loads between div2 and the mixers, as in ferit_rx
xw_i_p mi_p vss cparasitic C=10f
xw_i_n mi_n vss cparasitic C=10f
xw_q_p mq_p vss cparasitic C=10f
xw_q_n mq_n vss cparasitic C=10f

* feed vb from 25 kohm, as the bias cell does
Vvb vbs vss 0.25
Rvb vbs vb 25k
Cvb vb vss 2p

.options method=gear reltol=1e-4
.control
save i_p i_n q_p q_n i(Vdiv) i(Vlo) i(Vsip) i(Vsin) i(Vsqp) i(Vsqn)
save i(v.xdiv.vs_enable) i(v.xdiv.vs_bias) i(v.xdiv.vs_conv) i(v.xdiv.vs_keeper)
save i(v.xdiv.vs_clk1) i(v.xdiv.vs_clk2) i(v.xdiv.vs_clkx)
save i(v.xdiv.vs_latch) i(v.xdiv.vs_dummy)
save i(v.xdiv.vs_out1) i(v.xdiv.vs_out2) i(v.xdiv.vs_outx)
tran 2p 20n

* average each group's supply current over eight 800 MHz periods
linearize
let t = time
let win = (t ge 10n) & (t lt 20n)
let nwin = mean(win)
let div2_ua = mean(i(Vdiv) * win) / nwin * 1e6
echo "div2_ua = $&div2_ua"
let enable_ua = mean(i(v.xdiv.vs_enable) * win) / nwin * 1e6
echo "enable_ua = $&enable_ua"
let bias_ua = mean(i(v.xdiv.vs_bias) * win) / nwin * 1e6
echo "bias_ua = $&bias_ua"
let conv_ua = mean(i(v.xdiv.vs_conv) * win) / nwin * 1e6
echo "conv_ua = $&conv_ua"
let keeper_ua = mean(i(v.xdiv.vs_keeper) * win) / nwin * 1e6
echo "keeper_ua = $&keeper_ua"
let clk1_ua = mean(i(v.xdiv.vs_clk1) * win) / nwin * 1e6
echo "clk1_ua = $&clk1_ua"
let clk2_ua = mean(i(v.xdiv.vs_clk2) * win) / nwin * 1e6
echo "clk2_ua = $&clk2_ua"
let clkx_ua = mean(i(v.xdiv.vs_clkx) * win) / nwin * 1e6
echo "clkx_ua = $&clkx_ua"
let latch_ua = mean(i(v.xdiv.vs_latch) * win) / nwin * 1e6
echo "latch_ua = $&latch_ua"
let dummy_ua = mean(i(v.xdiv.vs_dummy) * win) / nwin * 1e6
echo "dummy_ua = $&dummy_ua"
let out1_ua = mean(i(v.xdiv.vs_out1) * win) / nwin * 1e6
echo "out1_ua = $&out1_ua"
let out2_ua = mean(i(v.xdiv.vs_out2) * win) / nwin * 1e6
echo "out2_ua = $&out2_ua"
let outx_ua = mean(i(v.xdiv.vs_outx) * win) / nwin * 1e6
echo "outx_ua = $&outx_ua"

* take the current into the mixer pins and their wires while each rises
let ip = i(Vsip)
let in = i(Vsin)
let qp = i(Vsqp)
let qn = i(Vsqn)
let load_ua = mean(((ip gt 0) * ip + (in gt 0) * in + (qp gt 0) * qp + (qn gt 0) * qn) * win) / nwin * 1e6
echo "mixer_load_ua = $&load_ua"

* project Q against I at 800 MHz, as div2_iq does
let w0 = 2 * pi * 800e6
let di = (v(i_p) - v(i_n)) * win
let dq = (v(q_p) - v(q_n)) * win
let zi = mean(di * cos(w0 * t)) + j(mean(di * sin(w0 * t)))
let zq = mean(dq * cos(w0 * t)) + j(mean(dq * sin(w0 * t)))
let lag = ph(zq / zi) * 180 / pi
let phase_err_deg = abs(abs(lag) - 90)
echo "phase_err_deg = $&phase_err_deg"
.endc
.end
