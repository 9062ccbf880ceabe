.include ldo_bias.sp
.include ldo_ea.sp
.include ldo_comp.sp
.include ldo_pass.sp
.include ldo_div.sp
.include ldo_trim.sp
.include ldo_en.sp

.subckt ldo vin vss vref vout sns en trim4 trim3 trim2 trim1 trim0

xbias vin vss vbp on off ldo_bias
xea vin vss vbp fb vref n1 vg ldo_ea
xcomp n1 vg vss ldo_comp
xpass drain vg vout vss ldo_pass
xdiv sns th tl vss ldo_div
xtrim vin vss th tl trim4 trim3 trim2 trim1 trim0 fb on off ldo_trim
xen vin vss en on off vg vout drain ldo_en

.ends ldo
