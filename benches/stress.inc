* peak |Vgs|, |Vgd| and |Vds| of every stacked and driver device over the last transient, into peaks.txt
* the nodes are saved in sweep.inc

set stress_plot = $curplot
let g1 = v(xdut.g1)
let d1 = v(xdut.xstack.d1)
let d2 = v(xdut.xstack.d2)
let g2 = v(xdut.xstack.g2i)
let g3 = v(xdut.xstack.g3i)
let dr = v(drain)
let rail = v(vddl)
let drv_in = v(xdut.xdriver.in)
let drv_inp = v(xdut.xdriver.inp)
let drv_out = v(xdut.xdriver.out)
let drv_vdrv = v(xdut.vdrv)
let drv_hg = v(xdut.xdriver.hgate)
let g1b = v(xdut.g1b)
let drv_out_b = v(xdut.xdriver.out_b)
let drv_vdrv_b = v(xdut.xdriver.vdrv_b)
let low_f = v(xdut.low_f)

setplot new
let index = 0
setscale index

* stack: M1 d1 g1 0, M2 d2 g2i d1, M3 drain g3i d2
let m1_gs = vecmax(abs({$stress_plot}.g1))
let m1_gd = vecmax(abs({$stress_plot}.g1 - {$stress_plot}.d1))
let m1_ds = vecmax(abs({$stress_plot}.d1))
let m1b_gs = vecmax(abs({$stress_plot}.g1b))
let m1b_gd = vecmax(abs({$stress_plot}.g1b - {$stress_plot}.d1))
let m1b_ds = m1_ds
let m2_gs = vecmax(abs({$stress_plot}.g2 - {$stress_plot}.d1))
let m2_gd = vecmax(abs({$stress_plot}.g2 - {$stress_plot}.d2))
let m2_ds = vecmax(abs({$stress_plot}.d2 - {$stress_plot}.d1))
let m3_gs = vecmax(abs({$stress_plot}.g3 - {$stress_plot}.d2))
let m3_gd = vecmax(abs({$stress_plot}.g3 - {$stress_plot}.dr))
let m3_ds = vecmax(abs({$stress_plot}.dr - {$stress_plot}.d2))

* driver: XMN out in 0, XMP out inp vdrv, XMH vdrv hgate vddl, XMK vddl vddl vdrv
* B part: XMNB out_b in 0, XMPB out_b inp vdrv_b, XSB vdrv_b low_f vdrv
let invn_gs = vecmax(abs({$stress_plot}.drv_in))
let invn_gd = vecmax(abs({$stress_plot}.drv_in - {$stress_plot}.drv_out))
let invn_ds = vecmax(abs({$stress_plot}.drv_out))
let invp_gs = vecmax(abs({$stress_plot}.drv_inp - {$stress_plot}.drv_vdrv))
let invp_gd = vecmax(abs({$stress_plot}.drv_inp - {$stress_plot}.drv_out))
let invp_ds = vecmax(abs({$stress_plot}.drv_out - {$stress_plot}.drv_vdrv))
let invnb_gs = invn_gs
let invnb_gd = vecmax(abs({$stress_plot}.drv_in - {$stress_plot}.drv_out_b))
let invnb_ds = vecmax(abs({$stress_plot}.drv_out_b))
let invpb_gs = vecmax(abs({$stress_plot}.drv_inp - {$stress_plot}.drv_vdrv_b))
let invpb_gd = vecmax(abs({$stress_plot}.drv_inp - {$stress_plot}.drv_out_b))
let invpb_ds = vecmax(abs({$stress_plot}.drv_out_b - {$stress_plot}.drv_vdrv_b))
let switch_gs = vecmax(abs({$stress_plot}.low_f - {$stress_plot}.drv_vdrv))
let switch_gd = vecmax(abs({$stress_plot}.low_f - {$stress_plot}.drv_vdrv_b))
let switch_ds = vecmax(abs({$stress_plot}.drv_vdrv_b - {$stress_plot}.drv_vdrv))
let header_gs = vecmax(abs({$stress_plot}.drv_hg - {$stress_plot}.rail))
let header_gd = vecmax(abs({$stress_plot}.drv_hg - {$stress_plot}.drv_vdrv))
let header_ds = vecmax(abs({$stress_plot}.drv_vdrv - {$stress_plot}.rail))
let keeper_gs = vecmax(abs({$stress_plot}.rail - {$stress_plot}.drv_vdrv))
let keeper_gd = vecmax(abs({$stress_plot}.rail - {$stress_plot}.rail))
let keeper_ds = vecmax(abs({$stress_plot}.rail - {$stress_plot}.drv_vdrv))

wrdata peaks.txt m1_gs m1_gd m1_ds m1b_gs m1b_gd m1b_ds m2_gs m2_gd m2_ds m3_gs m3_gd m3_ds invn_gs invn_gd invn_ds invp_gs invp_gd invp_ds invnb_gs invnb_gd invnb_ds invpb_gs invpb_gd invpb_ds switch_gs switch_gd switch_ds header_gs header_gd header_ds keeper_gs keeper_gd keeper_ds
setplot $stress_plot
