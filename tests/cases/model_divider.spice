* Small core for the model's netlist tests
.subckt unit A B
XR A B VSS rhigh w=1u l=28u
.ends unit
.subckt tiny VDD VSS VBG IB_DAC
XU1 VDD n1 unit
XU2 n1 fall unit
XU3 fall n2 unit
XR4 n2 VSS VSS rhigh w=1u l=28u
XMN1 out VBG VSS VSS sg13_hv_nmos w=2u l=1u
XMP1 out out VDD VDD sg13_hv_pmos w=2u l=1u
XMP2 out
+ out VDD VDD sg13_hv_pmos w=2u l=1u
XQ1 out out VSS VSS npn13G2 Nx=1
.ends tiny
