v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -122 0 0 0.2 0.2 {}
P 4 5 130 -110 -130 -110 -130 110 130 110 130 -110 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=in dir=in}
L 4 -150 -100 -130 -100 {}
T {in} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=vg dir=in}
L 4 -150 -80 -130 -80 {}
T {vg} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=nbias dir=in}
L 4 -150 -60 -130 -60 {}
T {nbias} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=ntail dir=in}
L 4 -150 -40 -130 -40 {}
T {ntail} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=thr4 dir=in}
L 4 -150 -20 -130 -20 {}
T {thr4} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=thr3 dir=in}
L 4 -150 0 -130 0 {}
T {thr3} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=thr2 dir=in}
L 4 -150 20 -130 20 {}
T {thr2} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=thr1 dir=in}
L 4 -150 40 -130 40 {}
T {thr1} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=thr0 dir=in}
L 4 -150 60 -130 60 {}
T {thr0} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=hit dir=out}
L 4 130 -100 150 -100 {}
T {hit} 125 -104 0 1 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=pd dir=in}
L 4 -150 80 -130 80 {}
T {pd} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=pdb dir=in}
L 4 -150 100 -130 100 {}
T {pdb} -125 96 0 0 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vdd dir=inout}
L 7 130 -80 150 -80 {}
T {vdd} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vss dir=inout}
L 7 130 -60 150 -60 {}
T {vss} 125 -64 0 1 0.2 0.2 {}
