* ============================================================================
* stuck.spice  predecoder n1 with output P5 stuck low
* ============================================================================
* The committed n1 schematic, with input B of the output NAND2 of line 5
* tied to VSS in place of A0.

.include inv1.spice
.include nand2.spice
.include inv4.spice

.subckt predec3to8_n1 A0 A1 A2 P0 P1 P2 P3 P4
+ P5 P6 P7 VDD VSS
XINPUT0       A0           NB0           VDD VSS inv1
XINPUT1       A1           NB1           VDD VSS inv1
XINPUT2       A2           NB2           VDD VSS inv1
XUPPER_NAND0  NB2 NB1      UN0           VDD VSS nand2
XUPPER_INV0   UN0          U0            VDD VSS inv1
XUPPER_NAND1  NB2 A1       UN1           VDD VSS nand2
XUPPER_INV1   UN1          U1            VDD VSS inv1
XUPPER_NAND2  A2 NB1       UN2           VDD VSS nand2
XUPPER_INV2   UN2          U2            VDD VSS inv1
XUPPER_NAND3  A2 A1        UN3           VDD VSS nand2
XUPPER_INV3   UN3          U3            VDD VSS inv1
XOUT_NAND0    U0 NB0       ON0           VDD VSS nand2
XLINE0_INV    ON0          LINE0_INV     VDD VSS inv1
XLINE0_CHAIN1 LINE0_INV    LINE0_CHAIN1  VDD VSS inv1
XLINE0_CHAIN2 LINE0_CHAIN1 P0            VDD VSS inv4
XOUT_NAND1    U0 A0        ON1           VDD VSS nand2
XLINE1_INV    ON1          LINE1_INV     VDD VSS inv1
XLINE1_CHAIN1 LINE1_INV    LINE1_CHAIN1  VDD VSS inv1
XLINE1_CHAIN2 LINE1_CHAIN1 P1            VDD VSS inv4
XOUT_NAND2    U1 NB0       ON2           VDD VSS nand2
XLINE2_INV    ON2          LINE2_INV     VDD VSS inv1
XLINE2_CHAIN1 LINE2_INV    LINE2_CHAIN1  VDD VSS inv1
XLINE2_CHAIN2 LINE2_CHAIN1 P2            VDD VSS inv4
XOUT_NAND3    U1 A0        ON3           VDD VSS nand2
XLINE3_INV    ON3          LINE3_INV     VDD VSS inv1
XLINE3_CHAIN1 LINE3_INV    LINE3_CHAIN1  VDD VSS inv1
XLINE3_CHAIN2 LINE3_CHAIN1 P3            VDD VSS inv4
XOUT_NAND4    U2 NB0       ON4           VDD VSS nand2
XLINE4_INV    ON4          LINE4_INV     VDD VSS inv1
XLINE4_CHAIN1 LINE4_INV    LINE4_CHAIN1  VDD VSS inv1
XLINE4_CHAIN2 LINE4_CHAIN1 P4            VDD VSS inv4
XOUT_NAND5    U2 VSS       ON5           VDD VSS nand2
XLINE5_INV    ON5          LINE5_INV     VDD VSS inv1
XLINE5_CHAIN1 LINE5_INV    LINE5_CHAIN1  VDD VSS inv1
XLINE5_CHAIN2 LINE5_CHAIN1 P5            VDD VSS inv4
XOUT_NAND6    U3 NB0       ON6           VDD VSS nand2
XLINE6_INV    ON6          LINE6_INV     VDD VSS inv1
XLINE6_CHAIN1 LINE6_INV    LINE6_CHAIN1  VDD VSS inv1
XLINE6_CHAIN2 LINE6_CHAIN1 P6            VDD VSS inv4
XOUT_NAND7    U3 A0        ON7           VDD VSS nand2
XLINE7_INV    ON7          LINE7_INV     VDD VSS inv1
XLINE7_CHAIN1 LINE7_INV    LINE7_CHAIN1  VDD VSS inv1
XLINE7_CHAIN2 LINE7_CHAIN1 P7            VDD VSS inv4
.ends predec3to8_n1
