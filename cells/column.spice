* one column of the periphery: precharge, write driver and sense amplifier

.subckt column bl blb pre_b wen sae d q vdd vss
Xpre bl blb pre_b vdd precharge
Xwdrv bl blb d wen vdd vss wdrv
Xsa bl blb sae q vdd vss sa
.ends
