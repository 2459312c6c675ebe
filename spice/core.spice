.subckt core inp inn vcm eval cal pre dec vdd vss
xcomparator inp inn bp bn eval cal outp outn dec vdd vss comparator
* ina takes outn, so up is the wider pulse when the inp side is slower and lowers bp
xphase_detector outn outp cal up dn vdd vss phase_detector
xcharge_pump up dn cal pre vcm bp bn vdd vss charge_pump
* storage, 2 pF each, referred to vdd like the input pair's sources
xstore_p bp vdd cap_cmim w=36.5u l=36.5u m=1
xstore_n bn vdd cap_cmim w=36.5u l=36.5u m=1
* estimated wire loads
cwire_p bp vss 5f
cwire_n bn vss 5f
.ends
