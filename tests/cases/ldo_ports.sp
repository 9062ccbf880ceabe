.subckt ldo_split vin vss vref
* a comment between the continuation lines
+ vout sns en params: trim=15
.ends ldo_split

.subckt ldo_garbled vin, vss (vref) vout
.ends ldo_garbled
