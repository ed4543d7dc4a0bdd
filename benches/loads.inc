* ==============================================================================
* loads.inc -- the loads of the Wetgap top's outputs
* ==============================================================================
* VREF: 5 pF, no DC current (architecture, ports); CMP and UP: logic inputs

Cl    VREF   0    5p
Ccmp  CMP    0    5f
Cup   UP     0    5f
