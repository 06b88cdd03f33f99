* wireloads: estimated wire capacitance on the block port nets of subpuf, before layout.
*
* Ports: WL0..WL15 BL0..BL15 BLB0..BLB15 PCH_B SAE WEN GCLK CLRI BLH VSS.
* Estimates from the floorplan of the subpuf architecture (array with dummies and precharge
* within 90 x 90 um; cell pitch about 2.2 um across a row and 2.6 um along a column) at
* about 0.15 fF/um for minimum metal 1 or 2 over the array:
*   wordline   18 cells x 2.2 um = 40 um + 5 um to the driver       ->  7 fF
*   bitline    18 cells x 2.6 um = 47 um + 10 um to sense and write -> 10 fF
*   PCH_B      across 16 columns, 40 um + 20 um from ctrl            ->  9 fF
*   SAE, WEN   across 16 sense amplifiers / write drivers, 60 um     ->  9 fF
*   GCLK       to 16 write-driver flops and ctrl, 80 um              -> 12 fF
*   CLRI       to rowdec, 30 um                                      ->  5 fF
*   BLH        to 16 write drivers, 100 um                           -> 15 fF
* The array's loads go once the array is drawn and extracted.

.subckt wireloads WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 PCH_B SAE WEN GCLK CLRI BLH VSS
cwl0 WL0 VSS 7f
cwl1 WL1 VSS 7f
cwl2 WL2 VSS 7f
cwl3 WL3 VSS 7f
cwl4 WL4 VSS 7f
cwl5 WL5 VSS 7f
cwl6 WL6 VSS 7f
cwl7 WL7 VSS 7f
cwl8 WL8 VSS 7f
cwl9 WL9 VSS 7f
cwl10 WL10 VSS 7f
cwl11 WL11 VSS 7f
cwl12 WL12 VSS 7f
cwl13 WL13 VSS 7f
cwl14 WL14 VSS 7f
cwl15 WL15 VSS 7f
cbl0 BL0 VSS 10f
cblb0 BLB0 VSS 10f
cbl1 BL1 VSS 10f
cblb1 BLB1 VSS 10f
cbl2 BL2 VSS 10f
cblb2 BLB2 VSS 10f
cbl3 BL3 VSS 10f
cblb3 BLB3 VSS 10f
cbl4 BL4 VSS 10f
cblb4 BLB4 VSS 10f
cbl5 BL5 VSS 10f
cblb5 BLB5 VSS 10f
cbl6 BL6 VSS 10f
cblb6 BLB6 VSS 10f
cbl7 BL7 VSS 10f
cblb7 BLB7 VSS 10f
cbl8 BL8 VSS 10f
cblb8 BLB8 VSS 10f
cbl9 BL9 VSS 10f
cblb9 BLB9 VSS 10f
cbl10 BL10 VSS 10f
cblb10 BLB10 VSS 10f
cbl11 BL11 VSS 10f
cblb11 BLB11 VSS 10f
cbl12 BL12 VSS 10f
cblb12 BLB12 VSS 10f
cbl13 BL13 VSS 10f
cblb13 BLB13 VSS 10f
cbl14 BL14 VSS 10f
cblb14 BLB14 VSS 10f
cbl15 BL15 VSS 10f
cblb15 BLB15 VSS 10f
cpch PCH_B VSS 9f
csae SAE VSS 9f
cwen WEN VSS 9f
cgclk GCLK VSS 12f
cclri CLRI VSS 5f
cblh BLH VSS 15f
.ends wireloads
