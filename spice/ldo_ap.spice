* ldo_ap placeholder
.subckt ldo_ap vin vss
.ends
