cgm_compare: the loaded RF cell biased by a plain beta-multiplier constant-gm reference, 1 um and 0.13 um cores
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/blocks/cgm_reference.spice

* One reference with four loaded outputs, and a copy of its xrset for
* Rref at the core resistor's own voltage at tt
.subckt peer vdd vcas vrf lcore=1u lset=37.3u
xref  vdd 0 iout0 iout1 iout2 iout3 cgm_reference lcore={lcore} lset={lset}
xl0   iout0 vcas vrf 0 rf_load acg=1
xl1   iout1 vcas vrf 0 rf_load acg=1
xl2   iout2 vcas vrf 0 rf_load acg=1
xl3   iout3 vcas vrf 0 rf_load acg=1
vrset rs 0 dc 0.15
xrs   rs 0 0 rppd w=2u l={lset}
.ends peer

vsup  vdd   0 {vdd}
vcasq vcasq 0 {vcas}
rcas  vcasq vcas 1k
vrfs  vrf   0 {vrf}

* lset of the short core is set for the same output current at tt
xlong  vdd vcas vrf peer lcore=1u lset=37.3u
xshort vdd vcas vrf peer lcore=0.13u lset=23.86u

.control
set num_threads=1

* Rref is a fixed fraction of each reference's own rppd, set once at tt so
* that gm x Rref of its loaded RF cell is 1.000 there
let fraction_long = 0.01881
let fraction_short = 0.02928

op
foreach peer long short
  let rset_$peer = 0.15/abs(v.x{$peer}.vrset#branch)
  let rref_$peer = rset_$peer*fraction_$peer
  let rref = rref_$peer
  let idma = v.x{$peer}.xl0.vd#branch*1e3
  let ioua = v.x{$peer}.xl0.vin#branch*1e6
  let ibua = @n.x{$peer}.xref.xn1.nsg13_lv_nmos[ids]*1e6

* gm x R of the reference's own diode, near 1 for a square-law device
  let core = @n.x{$peer}.xref.xn1.nsg13_lv_nmos[gm]*rset_$peer
  let kick = @n.x{$peer}.xref.xkick.nsg13_lv_nmos[ids]*1e9
  echo "rref_ohm_$peer = $&rref"
  echo "id_ma_$peer = $&idma"
  echo "iout_ua_$peer = $&ioua"
  echo "ib_ua_$peer = $&ibua"
  echo "core_gm_r_$peer = $&core"
  echo "kick_na_$peer = $&kick"

* least Vds - Vdsat of the core, the outputs and the RF cell
  let least = 1
  foreach device xref.xn1 xref.xn2 xl0.xrf xl0.xcas xl0.xtap.xd
    let margin = @n.x{$peer}.{$device}.nsg13_lv_nmos[vds] - @n.x{$peer}.{$device}.nsg13_lv_nmos[vdss]
    if margin lt least
      let least = margin
    end
  end
  foreach device xref.xp1 xref.xp2 xref.xo0 xref.xo1 xref.xo2 xref.xo3
    let margin = @n.x{$peer}.{$device}.nsg13_lv_pmos[vds] - @n.x{$peer}.{$device}.nsg13_lv_pmos[vdss]
    if margin lt least
      let least = margin
    end
  end
  echo "least_margin_v_$peer = $&least"
end

* gm at 100 kHz, as in the gm bench
ac lin 1 100k 100k
foreach peer long short
  let gm = abs(v.x{$peer}.xl0.vd#branch)*1000
  let product = abs(v.x{$peer}.xl0.vd#branch)*op1.rref_$peer
  echo "gm_ms_$peer = $&gm"
  echo "gm_rref_$peer = $&product"
end
.endc
.end
