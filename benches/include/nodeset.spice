* FERIT transient starting state

* Divider converter in one of its two rest states, so the operating point
* never settles on the keeper's balance point with the LO idle
.nodeset v(xrx.xdiv.ap)={vdd} v(xrx.xdiv.an)=0
