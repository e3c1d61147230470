SUBIN loop gain and phase margin at the ota outputs, differential and common mode

* Double injection after M. Tian et al., "Striving for small-signal
* stability", IEEE Circuits and Devices Magazine, 2001. Each ota output and
* each booster output has a series voltage probe and a shunt current probe,
* driven in antiphase for the differential loop and together for the
* common-mode loop. The supplies go straight to the cells, without subin's
* rail resistance and rail clamp.

.include ../spice/line_inductor.sp
.include ../spice/bond_pad.sp

* Direct Newton does not find the amplifier's operating point, so go to
* gmin stepping at once (doc/notes/ci-time.md).
.option noopiter

* supply, bias and reference
VDD VDD 0 {vdd}
.param ibias=50u
IB 0 IBIAS {ibias}
RIB 0 IBIAS 10Meg
VOC VOC 0 0.6
ROC VOC VOCM 1k

* 100 ohm differential source at 0.6 V common mode
VSP SP 0 0.6
VSN SN 0 0.6
RSP SP PADP 50
RSN SN PADN 50

* input network as in subin
XPADP PADP 0 bond_pad
XPADN PADN 0 bond_pad
XESDPP PADP VDD 0 esd_pad
XESDPN PADN VDD 0 esd_pad
XLP PADP LINEP line_inductor
XLN PADN LINEN line_inductor
XESDLP LINEP VDD 0 esd_line
XESDLN LINEN VDD 0 esd_line
XTERM LINEP LINEN 0 termination

* The Tian probes need the leaves, whose extracted views carry their own
* wiring, so the core's wiring between the leaves is added here: the
* extracted subin_core's capacitance on each net or net pair less that of
* the leaves on the same net or pair (signoff extract). The extraction is
* the same at every corner and holds plain capacitors, which the kit's cap
* corner does not scale, so one set serves every corner.
CWPP PADP 0 0.36f
CWPN PADN 0 0.36f
CWLP LINEP 0 11.90f
CWLN LINEN 0 10.55f

* amplifier from its leaf cells, probes between the ota and its loads
XOTA SUMP SUMN OTAP OTAN CMC IBIAS FP FN GP GN REF VDD 0 ota
VPRP OTAP OUTP dc 0 ac 0
VPRN OTAN OUTN dc 0 ac 0
IPRP 0 OTAP dc 0 ac 0
IPRN 0 OTAN dc 0 ac 0

* boosters, probes between each booster and its cascode gate
XBP FP REF BOP IBIAS VDD 0 booster
XBN FN REF BON IBIAS VDD 0 booster
VLPP BOP GP dc 0 ac 0
VLPN BON GN dc 0 ac 0
ILPP 0 BOP dc 0 ac 0
ILPN 0 BON dc 0 ac 0
XCMFB OUTP OUTN VOCM CMC IBIAS VDD 0 cmfb
XFB LINEP LINEN SUMP SUMN OUTP OUTN 0 feedback

* Core couplings between the summing, folding, gate and output nets. Signs
* are those of the differential loop.
* across Rf, negative feedback
CWSPON SUMP OUTN 0.993f
CWSNOP SUMN OUTP 0.445f
* summing node to the output of its own side, positive feedback
CWSPOP SUMP OUTP 0.006f
CWSNON SUMN OUTN 0.007f
* folding node to the output of its own cascode, positive feedback
CWFPON FP OUTN 0.440f
CWFNOP FN OUTP 0.118f
* folding node to the other output, negative feedback
CWFPOP FP OUTP 0.034f
CWFNON FN OUTN 0.032f
* summing node to its own folding node, negative feedback across the pair
CWSPFP SUMP FP 0.068f
CWSNFN SUMN FN 0.224f
* summing node to the other folding node, positive feedback
CWSPFN SUMP FN 0.026f
CWSNFP SUMN FP 0.149f
* cascode gate to the output of its own cascode
CWGPON GP OUTN 0.107f
CWGNOP GN OUTP 0.132f
* reference, held by its 0.5 pF, to the folding nodes and outputs
CWFPR FP REF 0.371f
CWFNR FN REF 0.371f
CWOPR OUTP REF 0.461f
CWONR OUTN REF 0.737f
* between the two sides
CWSS SUMP SUMN 0.356f
CWOO OUTP OUTN 0.270f

* Rest of the core wiring to ground
CWSP SUMP 0 3.860f
CWSN SUMN 0 3.373f
CWOP OUTP 0 20.260f
CWON OUTN 0 21.588f
CWFP FP 0 0.301f
CWFN FN 0 0.266f
CWGP GP 0 0.258f
CWGN GN 0 0.166f

* ADC sampling capacitors
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p

.save v(OTAP) v(OTAN) v(OUTP) v(OUTN) i(VPRP) i(VPRN)
.save v(SUMP) v(SUMN) v(CMC) v(FP) v(FN) v(REF)
.save v(BOP) v(BON) v(GP) v(GN) i(VLPP) i(VLPN)

.control
op
let ocm_v = (v(OUTP) + v(OUTN))/2
let sum_cm_v = (v(SUMP) + v(SUMN))/2
let cmc_v = v(CMC)
let fold_ref_mv = 1000*max(abs(v(FP) - v(REF)), abs(v(FN) - v(REF)))
print ocm_v sum_cm_v cmc_v fold_ref_mv

* differential mode: voltage run, then current run
alter VPRP acmag=1
alter VPRN acmag=1
alter VPRN acphase=180
ac dec 40 100k 20g
alter VPRP acmag=0
alter VPRN acmag=0
alter IPRP acmag=1
alter IPRN acmag=1
alter IPRN acphase=180
ac dec 40 100k 20g

* common mode
alter IPRP acmag=0
alter IPRN acmag=0
alter VPRP acmag=1
alter VPRN acmag=1
alter VPRN acphase=0
ac dec 40 100k 20g
alter VPRP acmag=0
alter VPRN acmag=0
alter IPRP acmag=1
alter IPRN acmag=1
alter IPRN acphase=0
ac dec 40 100k 20g

* booster loops: differential, then common mode
alter IPRP acmag=0
alter IPRN acmag=0
alter VLPP acmag=1
alter VLPN acmag=1
alter VLPN acphase=180
ac dec 40 100k 20g
alter VLPP acmag=0
alter VLPN acmag=0
alter ILPP acmag=1
alter ILPN acmag=1
alter ILPN acphase=180
ac dec 40 100k 20g
alter ILPP acmag=0
alter ILPN acmag=0
alter VLPP acmag=1
alter VLPN acmag=1
alter VLPN acphase=0
ac dec 40 100k 20g
alter VLPP acmag=0
alter VLPN acmag=0
alter ILPP acmag=1
alter ILPN acmag=1
alter ILPN acphase=0
ac dec 40 100k 20g

* loop gain from the voltage and current runs
let tv_dm = -(ac1.v(OTAP) - ac1.v(OTAN))/(ac1.v(OUTP) - ac1.v(OUTN))
let ii_dm = (ac2.i(VPRP) - ac2.i(VPRN))/2
let ti_dm = (1 - ii_dm)/ii_dm
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -(ac3.v(OTAP) + ac3.v(OTAN))/(ac3.v(OUTP) + ac3.v(OUTN))
let ii_cm = (ac4.i(VPRP) + ac4.i(VPRN))/2
let ti_cm = (1 - ii_cm)/ii_cm
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let tv_bdm = -(ac5.v(BOP) - ac5.v(BON))/(ac5.v(GP) - ac5.v(GN))
let ii_bdm = (ac6.i(VLPP) - ac6.i(VLPN))/2
let ti_bdm = (1 - ii_bdm)/ii_bdm
let t_bdm = (tv_bdm*ti_bdm - 1)/(tv_bdm + ti_bdm + 2)
let tv_bcm = -(ac7.v(BOP) + ac7.v(BON))/(ac7.v(GP) + ac7.v(GN))
let ii_bcm = (ac8.i(VLPP) + ac8.i(VLPN))/2
let ti_bcm = (1 - ii_bcm)/ii_bcm
let t_bcm = (tv_bcm*ti_bcm - 1)/(tv_bcm + ti_bcm + 2)

setplot ac8
let tdm_db = db(t_dm)
let tdm_ph = 180/pi*cph(t_dm)
let tcm_db = db(t_cm)
let tcm_ph = 180/pi*cph(t_cm)
meas ac f_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph at=f_dm
meas ac f_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=f_cm
let pm_dm_deg = 180 + ph_dm
let pm_cm_deg = 180 + ph_cm
let loop_gain_db = tdm_db[0]
meas ac loop_gain_20m_db find tdm_db at=20meg
let cm_gain_db = tcm_db[0]
let fc_dm_mhz = f_dm/1e6
let fc_cm_mhz = f_cm/1e6
print pm_dm_deg pm_cm_deg loop_gain_db cm_gain_db fc_dm_mhz fc_cm_mhz

* booster loops, at their last crossing
let tbdm_db = db(t_bdm)
let tbdm_ph = 180/pi*cph(t_bdm)
let tbcm_db = db(t_bcm)
let tbcm_ph = 180/pi*cph(t_bcm)
meas ac f_bdm when tbdm_db=0 fall=last
meas ac ph_bdm find tbdm_ph at=f_bdm
meas ac f_bcm when tbcm_db=0 fall=last
meas ac ph_bcm find tbcm_ph at=f_bcm
let booster_pm_dm_deg = 180 + ph_bdm
let booster_pm_cm_deg = 180 + ph_bcm
let booster_loop_db = tbdm_db[0]
let booster_fc_dm_mhz = f_bdm/1e6
let booster_fc_cm_mhz = f_bcm/1e6
print booster_pm_dm_deg booster_pm_cm_deg booster_loop_db booster_fc_dm_mhz booster_fc_cm_mhz
.endc
.end
