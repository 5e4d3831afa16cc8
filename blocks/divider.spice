* Resistor divider
.subckt divider VDD VSS FALL RISE

* Equal rhigh units of 41.8 kOhm, 120 in all (5.0 MOhm, 0.66 uA at 3.3 V).
* FALL sits 46 units up (k_F = 0.383), RISE one unit lower (hysteresis 2.2%).
* 28 squares per unit, 0.95% sigma each

* top section, 74 units
XRT1 VDD top1 VSS rhigh w=1u l=28u
XRT2 top1 top2 VSS rhigh w=1u l=28u
XRT3 top2 top3 VSS rhigh w=1u l=28u
XRT4 top3 top4 VSS rhigh w=1u l=28u
XRT5 top4 top5 VSS rhigh w=1u l=28u
XRT6 top5 top6 VSS rhigh w=1u l=28u
XRT7 top6 top7 VSS rhigh w=1u l=28u
XRT8 top7 top8 VSS rhigh w=1u l=28u
XRT9 top8 top9 VSS rhigh w=1u l=28u
XRT10 top9 top10 VSS rhigh w=1u l=28u
XRT11 top10 top11 VSS rhigh w=1u l=28u
XRT12 top11 top12 VSS rhigh w=1u l=28u
XRT13 top12 top13 VSS rhigh w=1u l=28u
XRT14 top13 top14 VSS rhigh w=1u l=28u
XRT15 top14 top15 VSS rhigh w=1u l=28u
XRT16 top15 top16 VSS rhigh w=1u l=28u
XRT17 top16 top17 VSS rhigh w=1u l=28u
XRT18 top17 top18 VSS rhigh w=1u l=28u
XRT19 top18 top19 VSS rhigh w=1u l=28u
XRT20 top19 top20 VSS rhigh w=1u l=28u
XRT21 top20 top21 VSS rhigh w=1u l=28u
XRT22 top21 top22 VSS rhigh w=1u l=28u
XRT23 top22 top23 VSS rhigh w=1u l=28u
XRT24 top23 top24 VSS rhigh w=1u l=28u
XRT25 top24 top25 VSS rhigh w=1u l=28u
XRT26 top25 top26 VSS rhigh w=1u l=28u
XRT27 top26 top27 VSS rhigh w=1u l=28u
XRT28 top27 top28 VSS rhigh w=1u l=28u
XRT29 top28 top29 VSS rhigh w=1u l=28u
XRT30 top29 top30 VSS rhigh w=1u l=28u
XRT31 top30 top31 VSS rhigh w=1u l=28u
XRT32 top31 top32 VSS rhigh w=1u l=28u
XRT33 top32 top33 VSS rhigh w=1u l=28u
XRT34 top33 top34 VSS rhigh w=1u l=28u
XRT35 top34 top35 VSS rhigh w=1u l=28u
XRT36 top35 top36 VSS rhigh w=1u l=28u
XRT37 top36 top37 VSS rhigh w=1u l=28u
XRT38 top37 top38 VSS rhigh w=1u l=28u
XRT39 top38 top39 VSS rhigh w=1u l=28u
XRT40 top39 top40 VSS rhigh w=1u l=28u
XRT41 top40 top41 VSS rhigh w=1u l=28u
XRT42 top41 top42 VSS rhigh w=1u l=28u
XRT43 top42 top43 VSS rhigh w=1u l=28u
XRT44 top43 top44 VSS rhigh w=1u l=28u
XRT45 top44 top45 VSS rhigh w=1u l=28u
XRT46 top45 top46 VSS rhigh w=1u l=28u
XRT47 top46 top47 VSS rhigh w=1u l=28u
XRT48 top47 top48 VSS rhigh w=1u l=28u
XRT49 top48 top49 VSS rhigh w=1u l=28u
XRT50 top49 top50 VSS rhigh w=1u l=28u
XRT51 top50 top51 VSS rhigh w=1u l=28u
XRT52 top51 top52 VSS rhigh w=1u l=28u
XRT53 top52 top53 VSS rhigh w=1u l=28u
XRT54 top53 top54 VSS rhigh w=1u l=28u
XRT55 top54 top55 VSS rhigh w=1u l=28u
XRT56 top55 top56 VSS rhigh w=1u l=28u
XRT57 top56 top57 VSS rhigh w=1u l=28u
XRT58 top57 top58 VSS rhigh w=1u l=28u
XRT59 top58 top59 VSS rhigh w=1u l=28u
XRT60 top59 top60 VSS rhigh w=1u l=28u
XRT61 top60 top61 VSS rhigh w=1u l=28u
XRT62 top61 top62 VSS rhigh w=1u l=28u
XRT63 top62 top63 VSS rhigh w=1u l=28u
XRT64 top63 top64 VSS rhigh w=1u l=28u
XRT65 top64 top65 VSS rhigh w=1u l=28u
XRT66 top65 top66 VSS rhigh w=1u l=28u
XRT67 top66 top67 VSS rhigh w=1u l=28u
XRT68 top67 top68 VSS rhigh w=1u l=28u
XRT69 top68 top69 VSS rhigh w=1u l=28u
XRT70 top69 top70 VSS rhigh w=1u l=28u
XRT71 top70 top71 VSS rhigh w=1u l=28u
XRT72 top71 top72 VSS rhigh w=1u l=28u
XRT73 top72 top73 VSS rhigh w=1u l=28u
XRT74 top73 FALL VSS rhigh w=1u l=28u

* hysteresis unit
XRH FALL RISE VSS rhigh w=1u l=28u

* bottom section, 45 units
XRB45 RISE bottom44 VSS rhigh w=1u l=28u
XRB44 bottom44 bottom43 VSS rhigh w=1u l=28u
XRB43 bottom43 bottom42 VSS rhigh w=1u l=28u
XRB42 bottom42 bottom41 VSS rhigh w=1u l=28u
XRB41 bottom41 bottom40 VSS rhigh w=1u l=28u
XRB40 bottom40 bottom39 VSS rhigh w=1u l=28u
XRB39 bottom39 bottom38 VSS rhigh w=1u l=28u
XRB38 bottom38 bottom37 VSS rhigh w=1u l=28u
XRB37 bottom37 bottom36 VSS rhigh w=1u l=28u
XRB36 bottom36 bottom35 VSS rhigh w=1u l=28u
XRB35 bottom35 bottom34 VSS rhigh w=1u l=28u
XRB34 bottom34 bottom33 VSS rhigh w=1u l=28u
XRB33 bottom33 bottom32 VSS rhigh w=1u l=28u
XRB32 bottom32 bottom31 VSS rhigh w=1u l=28u
XRB31 bottom31 bottom30 VSS rhigh w=1u l=28u
XRB30 bottom30 bottom29 VSS rhigh w=1u l=28u
XRB29 bottom29 bottom28 VSS rhigh w=1u l=28u
XRB28 bottom28 bottom27 VSS rhigh w=1u l=28u
XRB27 bottom27 bottom26 VSS rhigh w=1u l=28u
XRB26 bottom26 bottom25 VSS rhigh w=1u l=28u
XRB25 bottom25 bottom24 VSS rhigh w=1u l=28u
XRB24 bottom24 bottom23 VSS rhigh w=1u l=28u
XRB23 bottom23 bottom22 VSS rhigh w=1u l=28u
XRB22 bottom22 bottom21 VSS rhigh w=1u l=28u
XRB21 bottom21 bottom20 VSS rhigh w=1u l=28u
XRB20 bottom20 bottom19 VSS rhigh w=1u l=28u
XRB19 bottom19 bottom18 VSS rhigh w=1u l=28u
XRB18 bottom18 bottom17 VSS rhigh w=1u l=28u
XRB17 bottom17 bottom16 VSS rhigh w=1u l=28u
XRB16 bottom16 bottom15 VSS rhigh w=1u l=28u
XRB15 bottom15 bottom14 VSS rhigh w=1u l=28u
XRB14 bottom14 bottom13 VSS rhigh w=1u l=28u
XRB13 bottom13 bottom12 VSS rhigh w=1u l=28u
XRB12 bottom12 bottom11 VSS rhigh w=1u l=28u
XRB11 bottom11 bottom10 VSS rhigh w=1u l=28u
XRB10 bottom10 bottom9 VSS rhigh w=1u l=28u
XRB9 bottom9 bottom8 VSS rhigh w=1u l=28u
XRB8 bottom8 bottom7 VSS rhigh w=1u l=28u
XRB7 bottom7 bottom6 VSS rhigh w=1u l=28u
XRB6 bottom6 bottom5 VSS rhigh w=1u l=28u
XRB5 bottom5 bottom4 VSS rhigh w=1u l=28u
XRB4 bottom4 bottom3 VSS rhigh w=1u l=28u
XRB3 bottom3 bottom2 VSS rhigh w=1u l=28u
XRB2 bottom2 bottom1 VSS rhigh w=1u l=28u
XRB1 bottom1 VSS VSS rhigh w=1u l=28u

.ends divider
