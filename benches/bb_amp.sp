* FERIT bb_amp: differential gain at 8 MHz into its loads

* Tone and projection window: four whole periods after 500 ns settled from
* the operating point
.param f_tone=8e6 a_tone=10m t_start=500n t_window=500n
.param t_stop={t_start+t_window}
.csparam f_tone={f_tone} t_start={t_start} t_window={t_window} t_stop={t_stop}

* Supply, enabled from the start
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* Bias as the bias cell gives it: 40 uA drawn out of the replica by the
* ib_bbi mirror, and vb from its follower at 0.25 V
Iib ib 0 40u
Vvb vb 0 0.25

* Source: the passive mixer's baseband impedance, 2.7 kohm per side at vb
Bsrc_p e_p vb v = {a_tone/2}*sin(6.283185307*{f_tone}*time)
Esrc_n e_n vb e_p vb -1
Rsrc_p e_p in_p 2.7k
Rsrc_n e_n in_n 2.7k

xamp vdd 0 en ib vb in_p in_n out_p out_n bb_amp

* Loads, 10 kohm and 1 pF per side
Rl_p out_p 0 10k
Cl_p out_p 0 1p
Rl_n out_n 0 10k
Cl_n out_n 0 1p

.options reltol=1e-4

.control
save in_p in_n out_p out_n
tran 0.25n $&t_stop 0 0.25n
set wr_singlescale
set wr_vecnames
let in_d = v(in_p) - v(in_n)
let out_d = v(out_p) - v(out_n)
let out_cm = (v(out_p) + v(out_n))/2
meas tran out_v avg out_cm from=$&t_start to=$&t_stop
wrdata bb_amp.dat in_d out_d
echo "start $&t_start" > bb_amp.win
echo "window $&t_window" >> bb_amp.win
echo "tone $&f_tone" >> bb_amp.win
.endc
.end
