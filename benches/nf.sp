* FERIT nf: noise figure ESTIMATE with the quad at balance
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

* Test signal and gain window
.param v_side=1.414e-3 f_rf=2.408e9 f_image=792e6 f_lo=1.6e9 f_bb=8e6 f_if=808e6
.param t_settle=40n t_wanted=125n
.param t_switch={t_settle+t_wanted+1u} t_stop={t_settle+t_wanted}
.param a_image=0
.csparam t_settle={t_settle} t_stop={t_stop} emf={2*v_side} f_bb={f_bb} f_if={f_if}
.csparam f_rf={f_rf} vdd_v={vdd} r_term={r_bb_term}

* Baseband termination while the switches commutate: 1/(2 f_LO2 C_c) plus
* the switch resistance from each baseband node to the IF side, with the
* if_mixer's 0.12 pF coupling capacitors and about 150 ohm for an 8 um switch
* at 0.4 V of overdrive. It is noiseless and open during the transient.
.param c_couple=0.12p r_switch=150 f_lo2=0.8e9
.param r_bb_term={1/(2*f_lo2*c_couple) + r_switch}

.include $ROOT/benches/include/port.spice
.include $ROOT/benches/include/nodeset.spice

Rterm_ip xrx.bbi_p term_ip 1e12 noisy=0
Cterm_ip term_ip 0 10n
Rterm_in xrx.bbi_n term_in 1e12 noisy=0
Cterm_in term_in 0 10n
Rterm_qp xrx.bbq_p term_qp 1e12 noisy=0
Cterm_qp term_qp 0 10n
Rterm_qn xrx.bbq_n term_qn 1e12 noisy=0
Cterm_qn term_qn 0 10n

.options sparse reltol=1e-3

.control
save xrx.if_p xrx.if_n out_ip out_in out_qp out_qn
tran 5p $&t_stop 0 20p

* Gains from the port EMF over one baseband period
set wr_singlescale
set wr_vecnames
let if_d = v(xrx.if_p) - v(xrx.if_n)
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata nf_tran.dat if_d out_i out_q
echo "window $&t_settle $&t_stop" > nf.win
echo "emf $&emf" >> nf.win
echo "f_if $&f_if" >> nf.win
echo "f_bb $&f_bb" >> nf.win
echo "rs 100" >> nf.win
echo "t0 290" >> nf.win

* Idle LO, divider resting at the rails, every node saved again. The
* reset matters: an op straight after the transient converged to a false
* state (IF nodes at several volts, or the stack off).
delete all
reset
alter @vlo_p[pulse] = [ 0 0 0 50p 50p 1n 2n ]
alter @vlo_n[pulse] = [ 0 0 0 50p 50p 1n 2n ]
op
let rest = 0
foreach node xrx.i_p xrx.i_n xrx.q_p xrx.q_n
  let level = v($node) / vdd_v
  if level gt 0.1 and level lt 0.9
    let rest = rest + 1
  end
end
let div_rest_ok = rest lt 0.5
echo "div_rest_ok = $&div_rest_ok"
echo "div_rest_ok $&div_rest_ok" >> nf.win

* Front end at the LNA drains, 2.408 GHz
noise v(xrx.xlm.x_p, xrx.xlm.x_n) vwant_p lin 1 $&f_rf $&f_rf 1
print all > nf_lna.txt

* IF at 808 MHz
noise v(xrx.if_p, xrx.if_n) vwant_p lin 1 $&f_if $&f_if 1
print all > nf_if.txt

* Baseband at 8 MHz with the switching termination
alter @rterm_ip[resistance] = $&r_term
alter @rterm_in[resistance] = $&r_term
alter @rterm_qp[resistance] = $&r_term
alter @rterm_qn[resistance] = $&r_term
noise v(out_ip, out_in) vwant_p lin 1 $&f_bb $&f_bb 1
print all > nf_bb_i.txt
noise v(out_qp, out_qn) vwant_p lin 1 $&f_bb $&f_bb 1
print all > nf_bb_q.txt
.endc
.end
