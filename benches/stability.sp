SUBIN loop gain and phase margin at the ota outputs, differential and common mode

* Double injection after M. Tian et al., "Striving for small-signal
* stability", IEEE Circuits and Devices Magazine, 2001. Each ota output has a
* series voltage probe and a shunt current probe, driven in antiphase for the
* differential loop and together for the common-mode loop. The supplies go
* straight to the cells, without subin's rail resistance and rail clamp.

.include ../spice/line_inductor.sp
.include ../spice/bond_pad.sp

* supply, bias and reference
VDD VDD 0 {vdd}
IB 0 IBIAS 50u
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
* wiring, so the core's wiring between the leaves is added here as lumped
* loads: the extracted subin_core's total capacitance on each net, coupling
* included, less that of the leaves on the same net (signoff extract, tt).
XCWPP PADP 0 cparasitic c=1f
XCWPN PADN 0 cparasitic c=1f
XCWLP LINEP 0 cparasitic c=12f
XCWLN LINEN 0 cparasitic c=12f

* amplifier from its leaf cells, probes between the ota and its loads
XOTA SUMP SUMN OTAP OTAN CMC IBIAS VDD 0 ota
VPRP OTAP OUTP dc 0 ac 0
VPRN OTAN OUTN dc 0 ac 0
IPRP 0 OTAP dc 0 ac 0
IPRN 0 OTAN dc 0 ac 0
XCMFB OUTP OUTN VOCM CMC IBIAS VDD 0 cmfb
XFB LINEP LINEN SUMP SUMN OUTP OUTN 0 feedback
XCWSP SUMP 0 cparasitic c=5f
XCWSN SUMN 0 cparasitic c=5f
XCWOP OUTP 0 cparasitic c=24f
XCWON OUTN 0 cparasitic c=24f
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p

.save v(OTAP) v(OTAN) v(OUTP) v(OUTN) i(VPRP) i(VPRN)
.save v(SUMP) v(SUMN) v(CMC)

.control
op
let ocm_v = (v(OUTP) + v(OUTN))/2
let sum_cm_v = (v(SUMP) + v(SUMN))/2
let cmc_v = v(CMC)
print ocm_v sum_cm_v cmc_v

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

* loop gain from the voltage and current runs
let tv_dm = -(ac1.v(OTAP) - ac1.v(OTAN))/(ac1.v(OUTP) - ac1.v(OUTN))
let ii_dm = (ac2.i(VPRP) - ac2.i(VPRN))/2
let ti_dm = (1 - ii_dm)/ii_dm
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -(ac3.v(OTAP) + ac3.v(OTAN))/(ac3.v(OUTP) + ac3.v(OUTN))
let ii_cm = (ac4.i(VPRP) + ac4.i(VPRN))/2
let ti_cm = (1 - ii_cm)/ii_cm
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)

setplot ac4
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
.endc
.end
