* The cells of bench rx
* lna_mixer, extracted by the project
.subckt lna_mixer vdd vss
R1 vdd vss 1k
.ends lna_mixer
