* Resistive divider of known noise figure
* Port 50 ohm held at 290 K into a 50 ohm load at the circuit temperature,
* with a 50 kohm bias resistor behind a noiseless 50 ohm termination, so
* F = 1 + (1 + 1e-3) T/T0. ngspice 45 gives a resistor with a temp instance
* parameter the noise of temp + 27 C, so 290 K is temp=-10.15.
.options sparse
Vport in 0 dc 0 ac 1
Rport in o 50 temp=-10.15
Rload o 0 50
Rbias o 0 50k
Rterm o 0 50 noisy=0
.control
noise v(o) vport lin 1 8e6 8e6 1
setplot noise1
print all > nf_divider.txt
.endc
.end
