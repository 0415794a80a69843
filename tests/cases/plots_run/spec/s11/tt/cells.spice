* The cells of bench rx
* lna_mixer
.subckt lna_mixer vdd vss
R1 vdd vss 1k
.ends lna_mixer

* bias
.subckt bias vdd vss
R1 vdd vss 1k
.ends bias
