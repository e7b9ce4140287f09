* OTA stand-in: outputs equal at INP - INN = ota_null, a set gain about it, common mode at VCM plus ota_cm_shift

.subckt bohrix_ota VDD VSS INP INN OUTP OUTN VCM IBIAS P1 P1B P2 P2B PD
bdiff diff VSS v = {ota_gain} * (v(INP, INN) - {ota_null})
boutp OUTP VSS v = v(VCM, VSS) + {ota_cm_shift} + v(diff, VSS)/2
boutn OUTN VSS v = v(VCM, VSS) + {ota_cm_shift} - v(diff, VSS)/2

* loads that keep the inputs and the SC CMFB node defined
rcmc cmc VSS 1meg
rinp INP VSS 1g
rinn INN VSS 1g
rbias IBIAS VDD 10k
rp1 P1 VSS 1meg
rp1b P1B VSS 1meg
rp2 P2 VSS 1meg
rp2b P2B VSS 1meg
rpd PD VSS 1meg
.ends bohrix_ota
