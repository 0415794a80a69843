* The cells of bench rx
* lna_mixer, extracted by the project
* lna_mixer
.subckt lna_mixer vdd vss
R1 vdd vss 1k
.ends lna_mixer

* bias
.subckt bias vdd vss
R1 vdd vss 1k
.ends bias

* bb_amp
.subckt bb_amp vdd vss
R1 vdd vss 1k
.ends bb_amp
