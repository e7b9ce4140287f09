* OTA stand-in, linear, with an SC CMFB node cmc for the loop bench

.subckt bohrix_ota VDD VSS INP INN OUTP OUTN VCM IBIAS P1 P1B P2 P2B PD
ribias IBIAS VDD 10k

* differential stage: 450 uS into 1 Mohm per side
gdp VSS OUTP INP INN 225u
gdn OUTN VSS INP INN 225u
rop OUTP cmout 1meg
ron OUTN cmout 1meg
cop OUTP VSS 100f
con OUTN VSS 100f

* common mode set from cmc, which senses the outputs through 70 fF each
ecm cmout VSS vol = 'v(VCM, VSS) + 100 * (v(VCM, VSS) - v(cmc, VSS))'
ccp OUTP cmc 70f
ccn OUTN cmc 70f
cpar cmc VSS 30f
.ends bohrix_ota
