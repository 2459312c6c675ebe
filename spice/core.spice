* bp and bn are ports only so that the level above can hang the wells' junctions on them
.subckt core inp inn vcm eval cal pre pump_full pump_half pump_third dec bp bn vdd vss
xcomparator inp inn bp bn eval cal outp outn dec vdd vss comparator
* ina takes outn, so up is the wider pulse when the inp side is slower and lowers bp
xphase_detector outn outp cal up dn vdd vss phase_detector
xcharge_pump up dn cal pre vcm bp bn pump_full pump_half pump_third vdd vss charge_pump
* storage, 4.8 pF each, referred to vdd like the input pair's sources: 2 pF drifted 0.31 mV over a
* 200 us hold at ff_hot, and 4 pF left the loop gain at 1.40 at ss_cold on the extracted core
* each 2 x 2 units of 28.3 um, since the kit's MIM generator draws at most 30 um on a side
xstore_p1 bp vdd cap_cmim w=28.3u l=28.3u m=1
xstore_p2 bp vdd cap_cmim w=28.3u l=28.3u m=1
xstore_p3 bp vdd cap_cmim w=28.3u l=28.3u m=1
xstore_p4 bp vdd cap_cmim w=28.3u l=28.3u m=1
xstore_n1 bn vdd cap_cmim w=28.3u l=28.3u m=1
xstore_n2 bn vdd cap_cmim w=28.3u l=28.3u m=1
xstore_n3 bn vdd cap_cmim w=28.3u l=28.3u m=1
xstore_n4 bn vdd cap_cmim w=28.3u l=28.3u m=1
.ends
