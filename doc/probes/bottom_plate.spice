* bottom_plate  Signal-dependent charge of an opening input switch
* ==========================================================================
* One side of the MDAC sampling network, Cs + Cf = 400 fF. Node X is held at
* VCM by an nfet_01v8_lvt switch with a 1.8 V gate, the input by an
* ideal-bootstrapped nfet_01v8_lvt (gate at VIN + 1.2 V while on). Copy 1
* opens X 1 ns before the input switch (bottom-plate sampling), copy 2 opens
* it 1 ns after. Both bottom plates then move to VCM, and X is read.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
VCM vcm 0 0.6
VIN in 0 0.6
VGB gb 0 pwl(0 0 8n 0 8.1n 1.8)
BGI gin 0 v = (v(in) + 1.2) * (1 - u(time - 6n))

* copy 1: X opens at 5 ns, input at 6 ns
XSI1 bot1 gin in 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15
XSX1 x1 gx1 vcm 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
VGX1 gx1 0 pwl(0 1.8 5n 1.8 5.1n 0)
XSB1 bot1 gb vcm 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15
CS1 x1 bot1 400f

* copy 2: input opens at 6 ns, X at 7 ns
XSI2 bot2 gin in 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15
XSX2 x2 gx2 vcm 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
VGX2 gx2 0 pwl(0 1.8 7n 1.8 7.1n 0)
XSB2 bot2 gb vcm 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15
CS2 x2 bot2 400f

.control
set num_threads=1
foreach level 0.4 0.5 0.6 0.7 0.8
  alter vin dc = $level
  tran 10p 12n
  meas tran first find v(x1) at=11n
  meas tran last find v(x2) at=11n
  echo "vin $level"
end
.endc
.end
