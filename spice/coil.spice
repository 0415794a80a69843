* FERIT lumped coils

* Single coil with its loss at the working frequency. The series resistor
* also carries the DC current, so it lifts the nodes it feeds.
.subckt coil a b l=1n q=8 f=2.4e9
L1 a mid {l}
R1 mid b {6.283185307*f*l/q}
.ends coil

* Centre-tapped coil, each half l, coupled by k. Current from a through the
* centre tap to b turns the same way in both halves, so the dots sit at a and
* at the tap side of the second half. The loss is set so that the
* differential mode (inductance l*(1+k) per half) has quality factor q at f.
.subckt coil_ct a b ct l=1n q=8 f=0.81e9 k=0.5
L1 a mida {l}
R1 mida ct {6.283185307*f*l*(1+k)/q}
R2 ct midb {6.283185307*f*l*(1+k)/q}
L2 midb b {l}
K1 L1 L2 {k}
.ends coil_ct
