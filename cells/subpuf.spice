* subpuf: the top netlist of the 256-bit SRAM power-up fingerprint macro.
*
* Ports (the subpuf architecture, Macro ports):
*   VDD VSS       periphery supply, 1.62 to 1.98 V
*   VDDH          header source (tied to VDD on chip, its own pin so the array current shows)
*   CLK CE WE ADDR0..ADDR3 D0..D15   inputs, captured at CLK rise
*   Q0..Q15       read data, held until the next read
*   PWR_EN RSEL CLR PWR_OK           power-up control and ramp-done latch
* Blocks: header (VDDH -> VDDA ramp, PWR_OK), ctrl (clock gate, flops, self-timed pulse),
* rowdec (16 NAND-inverter wordline drivers and a replica), puf_array (16 x 16 cells, dummy ring,
* precharge), 16 sense_amp, 16 write_driver; wire-load estimates on the block port nets.
* The level above .includes this file; the block files are included here.

.include header.spice
.include ctrl.spice
.include rowdec.spice
.include puf_array.spice
.include bitcell.spice
.include precharge.spice
.include sense_amp.spice
.include write_driver.spice
.include wireloads.spice

.subckt subpuf VDD VSS VDDH CLK CE WE ADDR0 ADDR1 ADDR2 ADDR3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PWR_EN RSEL CLR PWR_OK
xhdr VDDH VDDA PWR_EN RSEL PWR_OK VDD VSS header
xctl CLK CE WE ADDR0 ADDR1 ADDR2 ADDR3 CLR PWR_EN PWR_OK WLR
+ A0 A1 A2 A3 GCLK WLEN WEN SAE PCH_B CLRI BLH VDD VSS ctrl
xrdc A0 A1 A2 A3 WLEN CLRI WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR VDD VSS rowdec
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PCH_B VDDA VSS puf_array
xsa0 BL0 BLB0 SAE Q0 VDD VSS sense_amp
xsa1 BL1 BLB1 SAE Q1 VDD VSS sense_amp
xsa2 BL2 BLB2 SAE Q2 VDD VSS sense_amp
xsa3 BL3 BLB3 SAE Q3 VDD VSS sense_amp
xsa4 BL4 BLB4 SAE Q4 VDD VSS sense_amp
xsa5 BL5 BLB5 SAE Q5 VDD VSS sense_amp
xsa6 BL6 BLB6 SAE Q6 VDD VSS sense_amp
xsa7 BL7 BLB7 SAE Q7 VDD VSS sense_amp
xsa8 BL8 BLB8 SAE Q8 VDD VSS sense_amp
xsa9 BL9 BLB9 SAE Q9 VDD VSS sense_amp
xsa10 BL10 BLB10 SAE Q10 VDD VSS sense_amp
xsa11 BL11 BLB11 SAE Q11 VDD VSS sense_amp
xsa12 BL12 BLB12 SAE Q12 VDD VSS sense_amp
xsa13 BL13 BLB13 SAE Q13 VDD VSS sense_amp
xsa14 BL14 BLB14 SAE Q14 VDD VSS sense_amp
xsa15 BL15 BLB15 SAE Q15 VDD VSS sense_amp
xwd0 D0 GCLK WEN BLH BL0 BLB0 VDD VSS write_driver
xwd1 D1 GCLK WEN BLH BL1 BLB1 VDD VSS write_driver
xwd2 D2 GCLK WEN BLH BL2 BLB2 VDD VSS write_driver
xwd3 D3 GCLK WEN BLH BL3 BLB3 VDD VSS write_driver
xwd4 D4 GCLK WEN BLH BL4 BLB4 VDD VSS write_driver
xwd5 D5 GCLK WEN BLH BL5 BLB5 VDD VSS write_driver
xwd6 D6 GCLK WEN BLH BL6 BLB6 VDD VSS write_driver
xwd7 D7 GCLK WEN BLH BL7 BLB7 VDD VSS write_driver
xwd8 D8 GCLK WEN BLH BL8 BLB8 VDD VSS write_driver
xwd9 D9 GCLK WEN BLH BL9 BLB9 VDD VSS write_driver
xwd10 D10 GCLK WEN BLH BL10 BLB10 VDD VSS write_driver
xwd11 D11 GCLK WEN BLH BL11 BLB11 VDD VSS write_driver
xwd12 D12 GCLK WEN BLH BL12 BLB12 VDD VSS write_driver
xwd13 D13 GCLK WEN BLH BL13 BLB13 VDD VSS write_driver
xwd14 D14 GCLK WEN BLH BL14 BLB14 VDD VSS write_driver
xwd15 D15 GCLK WEN BLH BL15 BLB15 VDD VSS write_driver
xwld WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PCH_B SAE WEN GCLK CLRI BLH VSS wireloads
.ends subpuf
