v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 0 20 0 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 -20 -20 20 -20 {}
L 4 -20 20 20 20 {}
L 4 -20 -20 -20 20 {}
L 4 20 -20 20 20 {}
P 4 4 -5 -10 5 0 -5 10 -5 -10 {fill=true}
L 4 5 -10 5 10 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=k dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=dnw dir=inout}
T {@name} -20 25 0 0 0.2 0.2 {}
T {a} -35 -15 0 0 0.15 0.15 {}
T {k} 28 -15 0 0 0.15 0.15 {}
T {dnw} 5 -38 0 0 0.15 0.15 {}
