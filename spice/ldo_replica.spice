* ldo_replica placeholder
.subckt ldo_replica vin vss
.ends
