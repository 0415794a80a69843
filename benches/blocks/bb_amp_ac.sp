bb_amp gain, bandwidth and output DC

* Power the cell
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvbx vbx vss 0.25
Iib ib vss 10u

* Drive it differentially around vb from the mixer's baseband resistance
Vinp sp vss dc 0.25 ac 0.5
Vinn sn vss dc 0.25 ac -0.5
Rsp sp in_p 2k
Rsn sn in_n 2k

Xamp vdd vss vdd ib vbx in_p in_n out_p out_n bb_amp

* Load the outputs
Rlp out_p vss 10k
Clp out_p vss 1p
Rln out_n vss 10k
Cln out_n vss 1p

.control
save v(out_p) v(out_n) v(in_p) v(in_n) v(vdd) i(Vdd) @n.xamp.xmp.nsg13_lv_pmos[vdss]

* Check the operating point
op
let idd_ma = -i(Vdd)*1e3
let out_dc = v(out_p)
let vsd = v(vdd) - v(out_p)
let sat_margin = vsd - @n.xamp.xmp.nsg13_lv_pmos[vdss]
echo "idd_ma = $&idd_ma"
echo "out_dc = $&out_dc"
echo "sat_margin = $&sat_margin"

* Measure the differential response, from 100 Hz since the 1.6 Mohm gate
* bias puts the low corner near 10 kHz
ac dec 40 100 1g
let gain = vdb(out_p, out_n)
meas ac gain_db find gain at=8e6
let gmax = vecmax(gain)
let g3 = gmax - 3
meas ac f_low_hz when gain=g3 rise=1
meas ac f_high_hz when gain=g3 fall=last
.endc
.end
