v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 -100 120 100 120 {}
L 4 -100 0 -100 120 {}
L 4 100 0 100 120 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VDD dir=inout}
T {VDD} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
T {VSS} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=INP dir=inout}
T {INP} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=INN dir=inout}
T {INN} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=PRE dir=in}
T {PRE} -95 94 0 0 0.15 0.15 {}
T {@symname} -60 -20 0 0 0.25 0.25 {}
T {@name} -60 125 0 0 0.2 0.2 {}
