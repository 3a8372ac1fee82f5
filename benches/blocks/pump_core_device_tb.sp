device probe
vg g 0 1.5
vd d 0 0.1
vb b 0 0
xm d g 0 b sg13_hv_nmos w=10u l=0.45u ng=2
vgp gp 0 -1.5
vdp dp 0 -0.1
xp dp gp 0 0 sg13_hv_pmos w=10u l=0.40u ng=2
.control
op
print all
show all
echo "idn = $&@n.xm.nsg13_hv_nmos[ids]"
.endc
.end
