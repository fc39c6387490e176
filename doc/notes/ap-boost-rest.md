# ap-boost-rest: droop boost awake at rest at ff_hot

## 1. Failure

The droop detector first used L = 0.15 for its PMOS bias diode and for the detector device MP. The detector drain sits more than 1 V below VIN while the diode sits at one VSG, and at ff_hot, 1.98 V, DIBL raised the detector current above the sink that should hold N1 down. The boost mirror then conducted about 160 uA at rest. That pulled X down, MPA raised VOUT, and the overshoot clamp answered with about 5 mA. The operating point of ldo_ap alone at ff_hot without load showed it.

## 2. Fix

The PMOS mirror devices of the boost (MBP, MP, MKS) now use L = 0.5, and the sink MN1 is twice the detector current. The follower MK with its copy stack holds N1 just below conduction, so the first part of the swing is not lost. At rest MB carries 1 to 8 uA across the corners, counted in Ib.
