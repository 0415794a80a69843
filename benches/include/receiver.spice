* FERIT receiver with its output loads

* Enable through 1 kohm from en_drive, which the including deck sets
Ren en_drive en 1k

Rload_ip out_ip 0 10k
Cload_ip out_ip 0 1p
Rload_in out_in 0 10k
Cload_in out_in 0 1p
Rload_qp out_qp 0 10k
Cload_qp out_qp 0 1p
Rload_qn out_qn 0 10k
Cload_qn out_qn 0 1p

xrx vdd 0 iref en rf_p rf_n lo_in_p lo_in_n out_ip out_in out_qp out_qn ferit_rx
