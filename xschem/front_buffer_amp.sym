v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -45 {}
L 4 0 45 0 80 {}
L 4 -80 60 -60 60 {}
L 4 -80 -60 -60 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=IBIAS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -82.5 -62.5 -77.5 -57.5 {name=EN dir=in}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 10 -60 0 0 0.2 0.2 {}
T {+} -55 -48 0 0 0.2 0.2 {}
T {-} -55 32 0 0 0.2 0.2 {}
