* Split test netlist: bias
.subckt bias vdda vss vbn
XQunit1 base base vss vss npn13G2v Nx=1
XQunit2 base base vss vss npn13G2v Nx=1
XQwide1 mirror base ref vss npn13G2v Nx=4
XQreplica drop vbn emit vss npn13G2 Nx=1
XMcore base mirror vdda vdda sg13_hv_pmos w=50u l=2u ng=5 as=10.2p ad=10.2p ps=62.04u pd=62.04u
.ends bias
