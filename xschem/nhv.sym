v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist sg13_hv_nmos w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
lvs_format="@spiceprefix@name @pinlist sg13_hv_nmos w=@w l=@l ng=@ng m=@m"
template="name=M1 w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X"
}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 -20 0 2 0 {}
B 4 1 -16 3 16 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=in}
L 4 20 0 40 0 {}
T {@name} 5 -30 0 1 0.2 0.2 {}
T {sg13_hv_nmos @w/@l} 30 10 0 0 0.15 0.15 {}
