# ap-supply-step: VOUT through a full-range supply step

## 1. Case

tb/ap_supply.sp steps VIN from 1.98 to 1.62 V in 10 ns at 2 us and back at 4 us, with 5 mA carried by MPA alone (array at code 0). On the first stage with the damping capacitor's plates on VSS, ss_hot gave VOUT down to 0.973 V and up to 1.682 V.

## 2. Figures

The falling edge sets the dip, about 40 ns after it, and the rising edge the rise, about 80 ns after it. The table below gives the present stage (schematic).

| Corner  | Dip, mV | Rise, mV | VOUT lowest, V | VOUT highest, V |
|---------|---------|----------|----------------|-----------------|
| tt      | 110.7   | 241.1    | 1.290          | 1.642           |
| ss_cold | 100.2   | 209.0    | 1.300          | 1.610           |
| ss_hot  | 129.1   | 258.9    | 1.271          | 1.659           |
| ff_hot  | 129.3   | 213.8    | 1.271          | 1.614           |

No limit is set on this case and nothing was changed for it. The inner nodes were not probed, so the mechanism of the rise is not established.
