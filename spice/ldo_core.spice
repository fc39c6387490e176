* ----------------------------------------------------------------------------
* ldo_core.spice   AP stage, replica and both error amplifiers
* ----------------------------------------------------------------------------

.subckt ldo_core vin vss vout vref x xr nbias ena enb

* ----------------------------------------------------------------------------
* Main loop
* ----------------------------------------------------------------------------

Xap     vin vss vout x eao nbias ena enb           ldo_ap
Xea     vin vss vref vout eao nbias ena enb        ldo_ea

* C_B, 4 pF in four units, since the kit generator draws no side above 30 um
* Without load the FVF closes near 5 MHz, and the AP loop must cross well
* below it. At 3 pF the FVF margin at ss_cold without load fell to 42 degrees.
XCb1    eao    vss    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCb2    eao    vss    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCb3    eao    vss    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCb4    eao    vss    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* ----------------------------------------------------------------------------
* Replica loop
* ----------------------------------------------------------------------------

Xrep    vin vss xr vr eaor nbias ena enb           ldo_replica
Xear    vin vss vref vr eaor nbias ena enb         ldo_ea

* C_B of the replica, 1 pF, 55 degrees or more of replica margin
XCbr    eaor   vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends ldo_core
