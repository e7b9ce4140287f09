* comparator stand-in with a set offset and a VALID delay for each polarity

.subckt bohrix_comparator VDD VSS INP INN CLK OUTP OUTN VALID TRK TRKB
* cmp_sign = -1 swaps the outputs
bwin win VSS v = {cmp_sign} * (v(INP, INN) - {cmp_offset}) > 0 ? 1 : 0

* CLK through ideal delay lines, matched at the far end
eclock copy VSS CLK VSS 1
tpositive copy VSS clock_p VSS z0=50 td={cmp_delay_p}
rpositive clock_p VSS 50
tnegative copy VSS clock_n VSS z0=50 td={cmp_delay_n}
rnegative clock_n VSS 50
bclocked clocked VSS v = v(win) > 0.5 ? v(clock_p, VSS) : v(clock_n, VSS)

* outputs latched from the first decision on
bpeak VSS seen i = v(clocked, VSS) > v(seen, VSS) ? 1m * v(clocked, seen) : 0
cseen seen VSS 1p
rseen seen VSS 1g
boutp OUTP VSS v = {cmp_decides} * (v(win) > 0.5 ? v(seen, VSS) : 0)
boutn OUTN VSS v = {cmp_decides} * (v(win) > 0.5 ? 0 : v(seen, VSS))
bvalid VALID VSS v = {cmp_valid} * v(clocked, VSS)

* isolation switch gates
ctrk TRK VSS 2f
ctrkb TRKB VSS 2f
.ends bohrix_comparator
