* FERIT bench for AC runs with the LO idle

* Supply and bias reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en_drive 0 {vdd}

* RF port, two 50 ohm halves driven in antiphase
Vrf_p e_p 0 dc 0 ac 0.5
Vrf_n e_n 0 dc 0 ac 0.5 180
Rport_p e_p rf_p 50
Rport_n e_n rf_n 50

* LO idle, both sides at the same level
Vlo_p elo_p 0 0
Vlo_n elo_n 0 0
Rlo_p elo_p lo_in_p 50
Rlo_n elo_n lo_in_n 50

.include $ROOT/benches/include/receiver.spice
