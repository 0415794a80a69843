if_mixer conversion gain into bb_amp

.param fif=808meg
.param vif=14m
.csparam vif={vif}

* Power the blocks, vb from a 25 kohm source as in the bias cell
Vdd vdd 0 {vdd}
Vss vss 0 0
Iib ib vss 10u
Iibq ibq vss 10u
Vvb vbs vss 0.25
Rvb vbs vb 25k
Cvb vb vss 2p

* Drive the IF from a 1 kohm differential tank at vdd. The LC resonates at
* 808 MHz with the mixers' load so that the LO harmonics see the tank
* capacitor and not the source resistor.
Vifp sifp vdd dc 0 sin(0 {vif/2} {fif})
Vifn sifn vdd dc 0 sin(0 {-vif/2} {fif})
Rifp sifp mifp 500
Rifn sifn mifn 500
Ltp mifp vdd 11.9n
Ctp mifp vdd 3.0p
Ltn mifn vdd 11.9n
Ctn mifn vdd 3.0p
Vmeas mifp if_p 0
Vmeasn mifn if_n 0

* Drive LO2 rail to rail through 200 ohm, I and Q pairs
Vlop slop vss pulse(0 {vdd} 0 50p 50p 575p 1250p)
Vlon slon vss pulse(0 {vdd} 625p 50p 50p 575p 1250p)
Vloqp sloqp vss pulse(0 {vdd} 312.5p 50p 50p 575p 1250p)
Vloqn sloqn vss pulse(0 {vdd} 937.5p 50p 50p 575p 1250p)
Rlop slop lo_p 200
Rlon slon lo_n 200
Rloqp sloqp loq_p 200
Rloqn sloqn loq_n 200

* Place both mixers, since the Q mixer cancels the image that the I mixer
* alone would return to the tank
Xmix vss if_p if_n lo_p lo_n vb bb_p bb_n if_mixer
Xamp vdd vss vdd ib vbs bb_p bb_n out_p out_n bb_amp
Xmixq vss if_p if_n loq_p loq_n vb bbq_p bbq_n if_mixer
Xampq vdd vss vdd ibq vbs bbq_p bbq_n outq_p outq_n bb_amp

* Load the outputs
Rlp out_p vss 10k
Clp out_p vss 1p
Rln out_n vss 10k
Cln out_n vss 1p
Rlqp outq_p vss 10k
Clqp outq_p vss 1p
Rlqn outq_n vss 10k
Clqn outq_n vss 1p

.options method=gear reltol=1e-4
.control
save v(out_p) v(out_n) v(bb_p) v(bb_n) v(if_p) v(if_n) v(vdd) i(Vmeas)
tran 5p 130n 0 10p

* Project over one baseband period after a 5 ns settle
linearize v(out_p) v(out_n) v(bb_p) v(bb_n) v(if_p) v(if_n) v(vdd) i(Vmeas)
let n0 = 1000
let n1 = 25999
let tw = time[n0,n1]
let yo = v(out_p)[n0,n1] - v(out_n)[n0,n1]
let yb = v(bb_p)[n0,n1] - v(bb_n)[n0,n1]
let yi = v(if_p)[n0,n1] - v(if_n)[n0,n1]
let co = 2*mean(yo*cos(2*pi*8e6*tw))
let so = 2*mean(yo*sin(2*pi*8e6*tw))
let cb = 2*mean(yb*cos(2*pi*8e6*tw))
let sb = 2*mean(yb*sin(2*pi*8e6*tw))
let ci = 2*mean(yi*cos(2*pi*808e6*tw))
let si = 2*mean(yi*sin(2*pi*808e6*tw))

* Refer the gains to the loaded IF voltage and to the tank's EMF
let vifd = sqrt(ci^2 + si^2)
let cg_db = 20*log10(sqrt(co^2 + so^2)/vifd)
let mix_db = 20*log10(sqrt(cb^2 + sb^2)/vifd)
let amp_db = cg_db - mix_db
let load_db = 20*log10(vifd/vif)
let cg_emf_db = cg_db + load_db
echo "cg_db = $&cg_db"
echo "mix_db = $&mix_db"
echo "amp_db = $&amp_db"
echo "load_db = $&load_db"
echo "cg_emf_db = $&cg_emf_db"

* Split the IF node's 808 MHz admittance into C and R for one mixer
let wif = 2*pi*808e6
let vx = v(if_p)[n0,n1] - v(vdd)[n0,n1]
let ix = i(Vmeas)[n0,n1]
let cv = 2*mean(vx*cos(wif*tw))
let sv = 2*mean(vx*sin(wif*tw))
let cx = 2*mean(ix*cos(wif*tw))
let sx = 2*mean(ix*sin(wif*tw))
let vsq = cv^2 + sv^2
let cif_ff = 0.5e15*(cx*sv - sx*cv)/vsq/wif
let rif_kohm = 2e-3*vsq/(cx*cv + sx*sv)
echo "cif_ff = $&cif_ff"
echo "rif_kohm = $&rif_kohm"
.endc
.end
