v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mahogany_driver.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -90 3 0 {name=p1 lab=net_vdd}
C {lab_pin.sym} 0 90 1 0 {name=p2 lab=net_vss}
C {lab_pin.sym} -130 -30 0 0 {name=p3 lab=net_vin}
C {lab_pin.sym} -130 -10 0 0 {name=p4 lab=net_vref}
C {lab_pin.sym} 130 0 0 1 {name=p5 lab=net_vout}
C {lab_pin.sym} -130 10 0 0 {name=p6 lab=net_ibias}
C {lab_pin.sym} -130 30 0 0 {name=p7 lab=net_pd}
C {lab_pin.sym} -130 50 0 0 {name=p8 lab=net_lp}
