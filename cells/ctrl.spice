.subckt ctrl VDDA VSS EN END TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENA ENA_N PRE TP3 TP2 TP1 TP0 TN3 TN2 TN1 TN0

* ENABLES
xena_n ENA_N EN VDDA VSS sg13g2_inv_2 ; drive 2 for the switch gates across the macro
xena ENA ENA_N VDDA VSS sg13g2_inv_2 ; drive 2 for the switch gates across the macro
xcw1 ENA VSS cparasitic c=50f ; estimate: enable bus across the macro
xcw2 ENA_N VSS cparasitic c=50f ; estimate: enable bus across the macro

* PRECHARGE
xpre PRE END ENA_N VDDA VSS sg13g2_nor2_1 ; drive 1, a few switch gates in bias and stage2
xcw3 PRE VSS cparasitic c=20f ; estimate

* TRIM DECODE
* Every NAND takes ENA, so with EN low each NOR sees two high inputs and leaks
* through two off PMOS in series, whatever the trim code. The bit goes to the
* NOR's upper PMOS because it rises first when EN falls (fanout 2 against 4).
* The stack node then drains into the falling output instead of being pushed
* 0.2 V above VDDA.
xpos_n pos_n TRIM4 ENA VDDA VSS sg13g2_nand2b_1 ; smallest
xneg_n neg_n TRIM4 ENA VDDA VSS sg13g2_nand2_1 ; smallest
xbit3_n bit3_n TRIM3 ENA VDDA VSS sg13g2_nand2_1 ; smallest
xbit2_n bit2_n TRIM2 ENA VDDA VSS sg13g2_nand2_1 ; smallest
xbit1_n bit1_n TRIM1 ENA VDDA VSS sg13g2_nand2_1 ; smallest
xbit0_n bit0_n TRIM0 ENA VDDA VSS sg13g2_nand2_1 ; smallest
xtp3 TP3 bit3_n pos_n VDDA VSS sg13g2_nor2_1 ; drive 1, DAC switch gates only
xtp2 TP2 bit2_n pos_n VDDA VSS sg13g2_nor2_1 ; drive 1, DAC switch gates only
xtp1 TP1 bit1_n pos_n VDDA VSS sg13g2_nor2_1 ; drive 1, DAC switch gates only
xtp0 TP0 bit0_n pos_n VDDA VSS sg13g2_nor2_1 ; drive 1, DAC switch gates only
xtn3 TN3 bit3_n neg_n VDDA VSS sg13g2_nor2_1 ; drive 1, DAC switch gates only
xtn2 TN2 bit2_n neg_n VDDA VSS sg13g2_nor2_1 ; drive 1, DAC switch gates only
xtn1 TN1 bit1_n neg_n VDDA VSS sg13g2_nor2_1 ; drive 1, DAC switch gates only
xtn0 TN0 bit0_n neg_n VDDA VSS sg13g2_nor2_1 ; drive 1, DAC switch gates only
.ends ctrl
