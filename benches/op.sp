* op: whole VGA operating points in signal mode, inputs at 0.95 V, the low
* end of their common mode (review R5). For benches/opcheck.py:
*  - every MOS device of the core (S1, S2, CTL) and of OUT, by its full name,
*    with id, vds and vdsat ('opdev' lines): at x = -0.7 and +0.7 with the trim
*    at mid-code 32 and at its end codes 0 and 63 (reviews R5, F3); CTL's at
*    x = -1.0 and +1.0 too (review R6);
*  - S1's and S2's diode currents on both sides ('opdiode' lines) at x = -1.0,
*    -0.7, 0, +0.7, +0.8, +1.0 (code 32) and at +0.7, +0.8 (codes 0, 63);
*  - one 'show' table (names cut to 21 characters by ngspice) at x = +0.7,
*    from which opcheck.py counts the core's and OUT's devices, so that a
*    device missing from the lists below fails the bench.
* The device lists follow the netlists; the probes are internal names
* (@m...), which a drawn core's extracted netlist does not keep.
.include ../netlist/badge.spice
.include include/fixture.sp
.param xc=0
Vip fx_ip 0 0.95
Vim fx_im 0 0.95
Rip fx_ip inp 100
Rim fx_im inm 100
.include include/ctl.sp
.include include/drive_static.sp
* trim code, bit k = floor(code/2^k) mod 2, driven through 50 ohm
.param code=32
Vt0 fx_t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 fx_t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 fx_t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 fx_t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 fx_t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 fx_t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rt0 fx_t0 t0 50
Rt1 fx_t1 t1 50
Rt2 fx_t2 t2 50
Rt3 fx_t3 t3 50
Rt4 fx_t4 t4 50
Rt5 fx_t5 t5 50
Xdut vdd 0 inp inm outp outm vocm ctlp ctln iref en clk cal t0 t1 t2 t3 t4 t5 cmp bias_ok badge
.control
set noaskquit
* devices as xdut.xip.<block>.<instance>.<model>
set s1 = ( xcore.xs1.xm1.msky130_fd_pr__nfet_01v8_lvt xcore.xs1.xm2.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xs1.xmt.msky130_fd_pr__nfet_01v8 xcore.xs1.xmsp.msky130_fd_pr__nfet_01v8
+ xcore.xs1.xmsm.msky130_fd_pr__nfet_01v8 xcore.xs1.xmfp.msky130_fd_pr__nfet_01v8
+ xcore.xs1.xmfm.msky130_fd_pr__nfet_01v8 xcore.xs1.xmdp.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xs1.xmdm.msky130_fd_pr__pfet_01v8_lvt xcore.xs1.xmcp.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xs1.xmcm.msky130_fd_pr__pfet_01v8_lvt xcore.xs1.xmps.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xs1.xmfc.msky130_fd_pr__nfet_01v8 xcore.xs1.xmfd.msky130_fd_pr__nfet_01v8
+ xcore.xs1.xmfe.msky130_fd_pr__nfet_01v8 )
set s2 = ( xcore.xs2.xm1.msky130_fd_pr__pfet_01v8_lvt xcore.xs2.xm2.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xs2.xmt.msky130_fd_pr__pfet_01v8 xcore.xs2.xmpt.msky130_fd_pr__pfet_01v8
+ xcore.xs2.xmrp.msky130_fd_pr__pfet_01v8_lvt xcore.xs2.xmrm.msky130_fd_pr__pfet_01v8_lvt
+ xcore.xs2.xmsp.msky130_fd_pr__pfet_01v8 xcore.xs2.xmsm.msky130_fd_pr__pfet_01v8
+ xcore.xs2.xmfp.msky130_fd_pr__pfet_01v8 xcore.xs2.xmfm.msky130_fd_pr__pfet_01v8
+ xcore.xs2.xmgp.msky130_fd_pr__pfet_01v8 xcore.xs2.xmgm.msky130_fd_pr__pfet_01v8
+ xcore.xs2.xmdp.msky130_fd_pr__nfet_01v8_lvt xcore.xs2.xmdm.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xs2.xmcp.msky130_fd_pr__nfet_01v8 xcore.xs2.xmcm.msky130_fd_pr__nfet_01v8
+ xcore.xs2.xmns.msky130_fd_pr__nfet_01v8 xcore.xs2.xmpf.msky130_fd_pr__pfet_01v8
+ xcore.xs2.xmpg.msky130_fd_pr__pfet_01v8 xcore.xs2.xmph.msky130_fd_pr__pfet_01v8 )
set ctl = ( xcore.xctl.xmnr.msky130_fd_pr__nfet_01v8 xcore.xctl.xmnp.msky130_fd_pr__nfet_01v8
+ xcore.xctl.xmpr.msky130_fd_pr__pfet_01v8 xcore.xctl.xmtr.msky130_fd_pr__nfet_01v8
+ xcore.xctl.xm1p.msky130_fd_pr__nfet_01v8_lvt xcore.xctl.xm1m.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xctl.xmbp.msky130_fd_pr__pfet_01v8 xcore.xctl.xmbm.msky130_fd_pr__pfet_01v8
+ xcore.xctl.xmfp.msky130_fd_pr__nfet_01v8_lvt xcore.xctl.xmfm.msky130_fd_pr__nfet_01v8_lvt
+ xcore.xctl.xmfbp.msky130_fd_pr__nfet_01v8 xcore.xctl.xmfbm.msky130_fd_pr__nfet_01v8
+ xcore.xctl.xm2p.msky130_fd_pr__nfet_01v8 xcore.xctl.xm2m.msky130_fd_pr__nfet_01v8
+ xcore.xctl.xmfa.msky130_fd_pr__nfet_01v8 xcore.xctl.xmfb.msky130_fd_pr__nfet_01v8
+ xcore.xctl.xmpm.msky130_fd_pr__pfet_01v8 )
set out = ( xout.xmb0.msky130_fd_pr__nfet_01v8 xout.xmtp.msky130_fd_pr__nfet_01v8
+ xout.xmtm.msky130_fd_pr__nfet_01v8 xout.xmet.msky130_fd_pr__nfet_01v8
+ xout.xm1.msky130_fd_pr__nfet_01v8_lvt xout.xm2.msky130_fd_pr__nfet_01v8_lvt
+ xout.xm3.msky130_fd_pr__nfet_01v8_lvt xout.xm4.msky130_fd_pr__nfet_01v8_lvt
+ xout.xmnb.msky130_fd_pr__nfet_01v8 xout.xmpb.msky130_fd_pr__pfet_01v8_lvt
+ xout.xmrp.msky130_fd_pr__pfet_01v8_lvt xout.xmcd.msky130_fd_pr__nfet_01v8_lvt
+ xout.xmp1.msky130_fd_pr__pfet_01v8_lvt xout.xmp2.msky130_fd_pr__pfet_01v8_lvt
+ xout.xmea1.msky130_fd_pr__nfet_01v8_lvt xout.xmea2.msky130_fd_pr__nfet_01v8_lvt
+ xout.xmep1.msky130_fd_pr__pfet_01v8_lvt xout.xmep2.msky130_fd_pr__pfet_01v8_lvt )
foreach c 32 0 63
  alterparam code = $c
  foreach xv -1.0 -0.7 0 0.7 0.8 1.0
    alterparam xc = $xv
    reset
    op
    let iref = i(vrsense)*1e6
    let d1p = @m.xdut.xip.xcore.xs1.xmdp.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
    let d1m = @m.xdut.xip.xcore.xs1.xmdm.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
    let d2p = @m.xdut.xip.xcore.xs2.xmdp.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
    let d2m = @m.xdut.xip.xcore.xs2.xmdm.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
    echo "opdiode x=$xv code=$c iref_ua=$&iref s1p_ua=$&d1p s1m_ua=$&d1m s2p_ua=$&d2p s2m_ua=$&d2m"
    foreach d $s1 $s2 $ctl $out
      let i = @m.xdut.xip.{$d}[id]
      let vds = @m.xdut.xip.{$d}[vds]
      let vdsat = @m.xdut.xip.{$d}[vdsat]
      echo "opdev x=$xv code=$c dev=$d id=$&i vds=$&vds vdsat=$&vdsat"
    end
  end
end
alterparam code = 32
alterparam xc = 0.7
reset
op
echo "opshow x=0.7"
show m : id
echo "opshow end"
.endc
.end
