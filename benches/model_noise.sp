bohrix model noise deck: the core in its sample, hold and amplify configurations, .noise of each

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ngspice refuses .noise with KLU, which the header turns on
.option sparse

* One copy of bias, core and sources for each configuration, its switches held by DC levels
* of 0 or 1 (the supply). The comparator clock is low and FORCE holds bit 1.
.subckt configuration avdd k1=0 k1e=0 k2=0 k2e=0 ktrk=0 ksin=0 ksho=0
vrefp refp_s 0 1.2
vrefn refn_s 0 0.6
vvcm vcm_s 0 0.9
rrefp refp_s vrefp 100
rrefn refn_s vrefn 100
rvcm vcm_s vcm 100
cdrp vrefp 0 21p
cdrn vrefn 0 21p
cdcm vcm 0 21p

* bridge-sensor model at mid-scale, 1 kohm and 5 pF per side
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp vinp 1k
rsn sn vinn 1k
csp vinp 0 5p
csn vinn 0 5p

* switch controls; the forced bit 1 selects VREFP on the P half in phase 2
vp1 p1 0 {k1 * vdd}
vp1b p1b 0 {(1 - k1) * vdd}
vp1e p1e 0 {k1e * vdd}
vp2 p2 0 {k2 * vdd}
vp2b p2b 0 {(1 - k2) * vdd}
vp2e p2e 0 {k2e * vdd}
vtrk trk 0 {ktrk * vdd}
vtrkb trkb 0 {(1 - ktrk) * vdd}
vsin sin 0 {ksin * vdd}
vsinb sinb 0 {(1 - ksin) * vdd}
vsho sho 0 {ksho * vdd}
vshob shob 0 {(1 - ksho) * vdd}
vscm scm 0 0
vscmb scmb 0 {vdd}
vcmpclk cmpclk 0 0
vforce forced 0 {dvdd}
vfbit fbit 0 {dvdd}
vpd pd 0 0

xbias avdd 0 pd ibias vcmi bohrix_bias
xcore avdd 0 vinp vinn vrefp vrefn vcm vcmi ibias pd
+ p1 p1b p1e p2 p2b p2e cmpclk trk trkb sin sinb scm scmb sho shob forced fbit comp bohrix_core
cwvp vinp 0 100f
cwvn vinn 0 100f
cwcm vcmi 0 100f
cwib ibias 0 50f

* The summing nodes and the CMFB node hold their level by charge in operation. 1e12 H, open at
* every analysed frequency, gives them that level at DC: VCMI at the summing nodes, the output
* average at the CMFB node, whose refresh capacitors carry no charge.
lsump xcore.sump vcmi 1e12
lsumn xcore.sumn vcmi 1e12
lcmp xcore.outp xcore.xota_cmc 1e12
lcmn xcore.outn xcore.xota_cmc 1e12

* Probes, which drive nothing: the voltage across Ch, and the charge on Cs and Cf over their sum
* at the drawn 0.9:1 ratio, the held value that they pass on to the residue.
ehp chp 0 xcore.chbp xcore.chtp 1
ehn chn 0 xcore.chbn xcore.chtn 1
efp cfp 0 xcore.outp xcore.ctp {1 / 1.9}
esp csp cfp xcore.csbp xcore.ctp {0.9 / 1.9}
efn cfn 0 xcore.outn xcore.ctn {1 / 1.9}
esn csn cfn xcore.csbn xcore.ctn {0.9 / 1.9}
.ends configuration

vavdd avdd 0 dc {vdd} ac 1
xsample avdd configuration k2=1 k2e=1 ksin=1
xhold avdd configuration k1=1 k1e=1 ktrk=1 ksho=1
xamplify avdd configuration k2=1 k2e=1 ksho=1

.control
set num_threads=1
op
let vsupply = v(avdd)
let cm_sample = (v(xsample.xcore.outp) + v(xsample.xcore.outn)) / 2
let cm_hold = (v(xhold.xcore.outp) + v(xhold.xcore.outn)) / 2
let cm_amplify = (v(xamplify.xcore.outp) + v(xamplify.xcore.outn)) / 2
let idd = -i(vavdd)
let vcmi = v(xhold.vcmi)
echo "model_noise records" > model_noise.txt
echo "operating $&vsupply $&idd $&cm_sample $&cm_hold $&cm_amplify $&vcmi" >> model_noise.txt

* integrated from 100 Hz, near the inverse length of the model's 8 ms sine record, to 100 GHz
noise v(xsample.chp, xsample.chn) vavdd dec 20 100 100g 1
print all > model_noise_sample.txt
destroy all
noise v(xhold.csp, xhold.csn) vavdd dec 20 100 100g 1
print all > model_noise_hold.txt
destroy all
noise v(xamplify.chp, xamplify.chn) vavdd dec 20 100 100g 1
print all > model_noise_amplify.txt
.endc
.end
