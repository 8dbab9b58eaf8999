* MERTIA output filter

.subckt mertia_filter DMP DMN OUTP OUTN PD RANGE VDDD VSS

* series legs
XRP1 DMP p1 VSS rppd w=0.5u l=492.03u b=0 ; quarter of the 1M leg, narrow for less substrate capacitance
XRP2 p1 p2 VSS rppd w=0.5u l=492.03u b=0 ; quarter of the 1M leg
XRP3 p2 p3 VSS rppd w=0.5u l=492.03u b=0 ; quarter of the 1M leg
XRP4 p3 OUTP VSS rppd w=0.5u l=492.03u b=0 ; quarter of the 1M leg
XRN1 DMN n1 VSS rppd w=0.5u l=492.03u b=0 ; quarter of the 1M leg, matched to the P leg
XRN2 n1 n2 VSS rppd w=0.5u l=492.03u b=0 ; quarter of the 1M leg
XRN3 n2 n3 VSS rppd w=0.5u l=492.03u b=0 ; quarter of the 1M leg
XRN4 n3 OUTN VSS rppd w=0.5u l=492.03u b=0 ; quarter of the 1M leg

* differential capacitor
* Each part is split into two halves with opposite plates on each side, so both sides
* see the same bottom-plate load. The fixed part alone sets the high range's corner.
XCDP OUTP OUTN cap_cmim w=54.72u l=54.72u ; 4.5 pF, half of the 9 pF that stays in the high range
XCDN OUTN OUTP cap_cmim w=54.72u l=54.72u ; 4.5 pF, mirror half
XCSP sp sn cap_cmim w=70.66u l=70.66u ; 7.5 pF, half of the 15 pF that the low range adds for 24 pF in all
XCSN sn sp cap_cmim w=70.66u l=70.66u ; 7.5 pF, mirror half

* range switches
* The outputs sit at VCM +- 0.25 V, so each switch is a transmission gate. Open in the
* high range, its NMOS holds the output's voltage with its gate and source at VSS, and
* its leakage flows through the 1M leg, so that device is of minimum size.
XMSPN OUTP rangeb sp VSS sg13_lv_nmos w=0.15u l=0.13u ; 0.4 nA open at ff_hot, where 1u/0.25u leaked 5 nA
XMSPP OUTP RANGE sp VDDD sg13_lv_pmos w=4u l=0.25u ; carries the upper half and most of the middle; the pair stays under 40 kOhm at ss_cold
XMSNN OUTN rangeb sn VSS sg13_lv_nmos w=0.15u l=0.13u ; matched to the P side
XMSNP OUTN RANGE sn VDDD sg13_lv_pmos w=4u l=0.25u ; matched to the P side

* parked plates
* In the high range the switched plates are parked at VSS rather than left floating.
* A floating plate would follow its output only through the open switch's leakage, and
* the charge it then returns through the 1M leg would settle as slowly as that leakage
* allows. Parked, each open switch carries a steady leakage, the same on both sides,
* and the capacitor comes back at 0 V, which disturbs only the differential output.
XMKP1 sp RANGE kp VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum size, as the power-down pull-downs
XMKP2 kp RANGE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; stacked, its leakage reaches OUTP in the low range
XMKN1 sn RANGE kn VSS sg13_lv_nmos w=0.15u l=0.13u ; matched to the P side
XMKN2 kn RANGE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; matched to the P side

* range select
XMRP rangeb RANGE VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u ; minimum size; drives only two switch gates
XMRN rangeb RANGE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum size; the filter leaks under 1 nA from VDDD at ff_hot

* common mode
XCCP OUTP VSS cap_cmim w=25.8u l=25.8u ; 1 pF, holds the common mode while the demodulator is open
XCCN OUTN VSS cap_cmim w=25.8u l=25.8u ; 1 pF, matched to the P side

* power-down pull-downs
* Stack two minimum devices on each side: their leakage through the 1M leg is an offset.
XMPP1 OUTP PD pp VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum size, shortest channel has the highest threshold
XMPP2 pp PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; stacked, cuts the off current about threefold
XMPN1 OUTN PD pn VSS sg13_lv_nmos w=0.15u l=0.13u ; matched to the P side
XMPN2 pn PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; matched to the P side

* wire loads
XWP1 p1 VSS cparasitic c=10f ; leg meander
XWP2 p2 VSS cparasitic c=10f ; leg meander
XWP3 p3 VSS cparasitic c=10f ; leg meander
XWN1 n1 VSS cparasitic c=10f ; leg meander
XWN2 n2 VSS cparasitic c=10f ; leg meander
XWN3 n3 VSS cparasitic c=10f ; leg meander
XWOP OUTP VSS cparasitic c=20f ; output route
XWON OUTN VSS cparasitic c=20f ; output route
XWSP sp VSS cparasitic c=10f ; route to the switched capacitor
XWSN sn VSS cparasitic c=10f ; route to the switched capacitor

.ends mertia_filter
