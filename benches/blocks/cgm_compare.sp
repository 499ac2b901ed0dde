cgm_compare: the loaded RF cell biased by a plain beta-multiplier constant-gm reference
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/blocks/cgm_reference.spice

vsup  vdd   0 {vdd}
vcasq vcasq 0 {vcas}
rcas  vcasq vcas 1k
vrfs  vrf   0 {vrf}
xref  vdd 0 iout0 iout1 iout2 iout3 cgm_reference
xl0   iout0 vcas vrf 0 rf_load acg=1
xl1   iout1 vcas vrf 0 rf_load acg=1
xl2   iout2 vcas vrf 0 rf_load acg=1
xl3   iout3 vcas vrf 0 rf_load acg=1

* copy of xrset for Rref, at the core resistor's own voltage at tt
vrset rs 0 dc 0.15
xrs   rs 0 0 rppd w=2u l=37.3u

.control
set num_threads=1

* Rref is a fixed fraction of the reference's own rppd, set once at tt so
* that gm x Rref of the loaded RF cell is 1.000 there
let rref_fraction = 0.01881

* operating point
op
let rset = 0.15/abs(i(vrset))
let rref = rset*rref_fraction
let idma = v.xl0.vd#branch*1e3
let ioua = v.xl0.vin#branch*1e6
let ibua = @n.xref.xn1.nsg13_lv_nmos[ids]*1e6

* gm x R of the reference's own diode, near 1 for a square-law device
let core = @n.xref.xn1.nsg13_lv_nmos[gm]*rset
let kick = @n.xref.xkick.nsg13_lv_nmos[ids]*1e9
echo "rref_ohm = $&rref"
echo "id_ma = $&idma"
echo "iout_ua = $&ioua"
echo "ib_ua = $&ibua"
echo "core_gm_r = $&core"
echo "kick_na = $&kick"

* least Vds - Vdsat of the core, the outputs and the RF cell
let least = 1
foreach device xref.xn1 xref.xn2 xl0.xrf xl0.xcas xl0.xtap.xd
  let margin = @n.{$device}.nsg13_lv_nmos[vds] - @n.{$device}.nsg13_lv_nmos[vdss]
  if margin lt least
    let least = margin
  end
end
foreach device xref.xp1 xref.xp2 xref.xo0 xref.xo1 xref.xo2 xref.xo3
  let margin = @n.{$device}.nsg13_lv_pmos[vds] - @n.{$device}.nsg13_lv_pmos[vdss]
  if margin lt least
    let least = margin
  end
end
echo "least_margin_v = $&least"

* gm at 100 kHz, as in the gm bench
ac lin 1 100k 100k
let gm = abs(v.xl0.vd#branch)*1000
let product = abs(v.xl0.vd#branch)*op1.rref
echo "gm_ms = $&gm"
echo "gm_rref = $&product"
.endc
.end
