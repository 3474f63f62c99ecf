v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -70 110 -70 {}
L 4 110 -70 110 70 {}
L 4 110 70 -110 70 {}
L 4 -110 70 -110 -70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -130 -30 -110 -30 {}
L 4 -130 -10 -110 -10 {}
L 4 110 0 130 0 {}
L 4 -130 10 -110 10 {}
L 4 -130 30 -110 30 {}
L 4 -130 50 -110 50 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -132.5 -32.5 -127.5 -27.5 {name=VIN dir=in}
B 5 -132.5 -12.5 -127.5 -7.5 {name=VREF dir=in}
B 5 127.5 -2.5 132.5 2.5 {name=VOUT dir=out}
B 5 -132.5 7.5 -127.5 12.5 {name=IBIAS dir=in}
B 5 -132.5 27.5 -127.5 32.5 {name=PD dir=in}
B 5 -132.5 47.5 -127.5 52.5 {name=LP dir=in}
T {VDD} -10 -66 0 0 0.2 0.2 {}
T {VSS} -10 54 0 0 0.2 0.2 {}
T {VIN} -105 -34 0 0 0.2 0.2 {}
T {VREF} -105 -14 0 0 0.2 0.2 {}
T {VOUT} 105 -4 0 1 0.2 0.2 {}
T {IBIAS} -105 6 0 0 0.2 0.2 {}
T {PD} -105 26 0 0 0.2 0.2 {}
T {LP} -105 46 0 0 0.2 0.2 {}
T {@symname} -60 -46 0 0 0.25 0.25 {}
T {@name} 115 -86 0 0 0.25 0.25 {}
