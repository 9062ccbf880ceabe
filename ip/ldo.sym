v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 0 -160 0 -120 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vin dir=inout sim_pinnumber=1}
L 4 0 120 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -160 -80 -120 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=vref dir=in sim_pinnumber=3}
L 4 -160 -40 -120 -40 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=en dir=in sim_pinnumber=6}
L 4 -160 0 -120 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=trim4 dir=in sim_pinnumber=7}
L 4 -160 20 -120 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=trim3 dir=in sim_pinnumber=8}
L 4 -160 40 -120 40 {}
B 5 -162.5 37.5 -157.5 42.5 {name=trim2 dir=in sim_pinnumber=9}
L 4 -160 60 -120 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=trim1 dir=in sim_pinnumber=10}
L 4 -160 80 -120 80 {}
B 5 -162.5 77.5 -157.5 82.5 {name=trim0 dir=in sim_pinnumber=11}
L 4 120 -40 160 -40 {}
B 5 157.5 -42.5 162.5 -37.5 {name=vout dir=inout sim_pinnumber=4}
L 4 120 0 160 0 {}
B 5 157.5 -2.5 162.5 2.5 {name=sns dir=in sim_pinnumber=5}
T {vin} -12 -112 0 0 0.2 0.2 {}
T {vss} -12 96 0 0 0.2 0.2 {}
T {vref} -110 -88 0 0 0.2 0.2 {}
T {en} -110 -48 0 0 0.2 0.2 {}
T {trim4} -110 -8 0 0 0.2 0.2 {}
T {trim3} -110 12 0 0 0.2 0.2 {}
T {trim2} -110 32 0 0 0.2 0.2 {}
T {trim1} -110 52 0 0 0.2 0.2 {}
T {trim0} -110 72 0 0 0.2 0.2 {}
T {vout} 110 -48 0 1 0.2 0.2 {}
T {sns} 110 -8 0 1 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.3 0.3 {}
T {@name} 125 -140 0 0 0.2 0.2 {}
