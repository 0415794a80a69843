bias output currents and vb

* Ramp the supply with the reference present
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Iref vdd iref 10u

Xbias vdd vss vdd iref lna lo ib_div_unused bbi bbq vb bias

* Load sourced outputs with nMOS diodes and sunk outputs with pMOS diodes,
* one of each near 0.4 V and one near 0.7 V
Vmlna lna dlna 0
XDlna dlna dlna vss vss sg13_lv_nmos w=4u l=1u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Vmlo lo dlo 0
XDlo dlo dlo vss vss sg13_lv_nmos w=0.8u l=1u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
Vmbbi dbbi bbi 0
XDbbi dbbi dbbi vdd vdd sg13_lv_pmos w=20u l=0.6u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
Vmbbq dbbq bbq 0
XDbbq dbbq dbbq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save i(Vmlna) i(Vmlo) i(Vmbbi) i(Vmbbq) i(Vdd) v(vb) v(lna) v(lo) v(bbi) v(bbq) v(vdd)
tran 2n 1.5u 0 2n

* Read currents and vb after the ramp
meas tran m_lna find i(Vmlna) at=1.5u
meas tran m_lo find i(Vmlo) at=1.5u
meas tran m_bbi find i(Vmbbi) at=1.5u
meas tran m_bbq find i(Vmbbq) at=1.5u
meas tran vb_v find v(vb) at=1.5u
meas tran m_idd find i(Vdd) at=1.5u
let s = 1e6
let ib_lna_ua = m_lna*s
let ib_lo_ua = m_lo*s
let ib_bbi_ua = m_bbi*s
let ib_bbq_ua = m_bbq*s
let idd_ua = -m_idd*s
echo "ib_lna_ua = $&ib_lna_ua"
echo "ib_lo_ua = $&ib_lo_ua"
echo "ib_bbi_ua = $&ib_bbi_ua"
echo "ib_bbq_ua = $&ib_bbq_ua"
echo "idd_ua = $&idd_ua"
meas tran v_lna find v(lna) at=1.5u
meas tran v_lo find v(lo) at=1.5u
meas tran v_bbi find v(bbi) at=1.5u
meas tran v_bbq find v(bbq) at=1.5u

* Time every output to 90% from the start of the ramp, vb to 90% of its
* own final value, which follows the rppd corner
meas tran t_lna when i(Vmlna)=18u rise=1
meas tran t_lo when i(Vmlo)=18u rise=1
meas tran t_bbi when i(Vmbbi)=9u rise=1
meas tran t_bbq when i(Vmbbq)=9u rise=1
let vb_90 = 0.9*vb_v
meas tran t_vb when v(vb)=$&vb_90 rise=1
let up_ns = 1e9*max(max(max(t_lna, t_lo), max(t_bbi, t_bbq)), t_vb)
echo "up_ns = $&up_ns"
.endc
.end
