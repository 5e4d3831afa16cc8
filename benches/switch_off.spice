* Load switch off
* With EN low, switch_sense sinks IB_SNS to VSS through one 1u/0.5u NMOS held on by VDD,
* at the end of about 300 um of wire.
XMsense_off ib_sns vdd 0 0 sg13_hv_nmos w=1u l=0.5u
XCsense_wire ib_sns 0 cparasitic c=30f
