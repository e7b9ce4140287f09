* phase generator stand-in: TRK, TRKB and CMPCLK follow CLK through set delays

.subckt bohrix_phases VDD VSS CLK PD SAMPLE CALSHORT P1 P1B P1E P2 P2B P2E CMPCLK SIN SINB SCM SCMB SHO SHOB TRK TRKB
* CLK through ideal delay lines, matched at the far end
eclock copy VSS CLK VSS 1
ttrk copy VSS trk_delayed VSS z0=50 td={ph_trk_delay}
rtrk trk_delayed VSS 50
ttrkb copy VSS trkb_delayed VSS z0=50 td={ph_trkb_delay}
rtrkb trkb_delayed VSS 50
tcmpclk copy VSS cmpclk_delayed VSS z0=50 td={ph_cmpclk_delay}
rcmpclk cmpclk_delayed VSS 50

* TRK high with CLK, TRKB and CMPCLK high with CLK low
btrk TRK VSS v = v(trk_delayed, VSS)
btrkb TRKB VSS v = v(VDD, VSS) - v(trkb_delayed, VSS)
bcmpclk CMPCLK VSS v = v(VDD, VSS) - v(cmpclk_delayed, VSS)

* outputs the bench leaves open, held low
rp1 P1 VSS 1k
rp1b P1B VSS 1k
rp2 P2 VSS 1k
rp2b P2B VSS 1k
rp1e P1E VSS 1k
rp2e P2E VSS 1k
rsin SIN VSS 1k
rsinb SINB VSS 1k
rscm SCM VSS 1k
rscmb SCMB VSS 1k
rsho SHO VSS 1k
rshob SHOB VSS 1k
rpd PD VSS 1meg
rsample SAMPLE VSS 1meg
rcalshort CALSHORT VSS 1meg
.ends bohrix_phases
