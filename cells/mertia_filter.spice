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
* Split into two halves with opposite plates on each output, so both outputs see the same bottom-plate load.
XCDP OUTP OUTN cap_cmim w=89.45u l=89.45u ; 12 pF, half of the 24 pF for a 3 kHz corner with 2M
XCDN OUTN OUTP cap_cmim w=89.45u l=89.45u ; 12 pF, mirror half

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

.ends mertia_filter
