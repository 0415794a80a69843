* FERIT bench for AC runs with the LO idle

* Supply and bias reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u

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

* Output loads
Rload_ip out_ip 0 10k
Cload_ip out_ip 0 1p
Rload_in out_in 0 10k
Cload_in out_in 0 1p
Rload_qp out_qp 0 10k
Cload_qp out_qp 0 1p
Rload_qn out_qn 0 10k
Cload_qn out_qn 0 1p

xrx vdd 0 iref rf_p rf_n lo_in_p lo_in_n out_ip out_in out_qp out_qn ferit_rx
