* lna_mixer surroundings: coils and IF load
.include $ROOT/spice/coil.spice

.param lg=15n ls=5.45n lt=40n lif={8n/1.5} kif=0.5

.subckt lna_mixer_env vdd tap rf_pin_p rf_pin_n lo_p lo_n if_p if_n ib s_p s_n t_p t_n sense_p sense_n
xlgp rf_pin_p rf_p coil l={lg} q=20 f=2.4e9
xlgn rf_pin_n rf_n coil l={lg} q=20 f=2.4e9
xdut vdd 0 vdd ib rf_p rf_n s_p s_n t_p t_n lo_p lo_n if_p if_n lna_mixer
xlsp s_p sense_p coil l={ls} q=8 f=2.4e9
xlsn s_n sense_n coil l={ls} q=8 f=2.4e9
xltp t_p 0 coil l={lt} q=8 f=0.8e9
xltn t_n 0 coil l={lt} q=8 f=0.8e9
xlif if_p if_n tap coil_ct l={lif} q=8 f=0.8e9 k={kif}
* I and Q passive mixers, 90 fF and 3.7 kohm switching loss each
xcloadp if_p 0 cap_cmim w=10.95u l=10.95u m=1
xcloadn if_n 0 cap_cmim w=10.95u l=10.95u m=1
rloadp if_p vdd 1.85k
rloadn if_n vdd 1.85k

* wire to the mixers
xwirep if_p 0 cparasitic C=20f
xwiren if_n 0 cparasitic C=20f
.ends
