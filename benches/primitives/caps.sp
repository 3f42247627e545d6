* kemrak MiM array bench, written by benches/primitives/caps_deck.tcl

* Each array is placed four times. In each copy one plate is driven with 1 V
* AC on half the supply, and every other port is held at ground by a 0 V
* source of its own, so the current into the partner plate gives the
* coupling capacitance alone, and the current that no other signal port
* takes gives the driven plate's capacitance to ground (substrate and dummy).
* The kit's MiM model has no voltage coefficient, so the DC level of the
* driven plate doesn't change the readings.

* Small array, c1top driven
Xsa sa_c1top sa_c1bot sa_c2top sa_c2bot sa_dummy caps_small
Vsa_c1top sa_c1top 0 dc {vdd / 2} ac 1
Vsa_c1bot sa_c1bot 0 0
Vsa_c2top sa_c2top 0 0
Vsa_c2bot sa_c2bot 0 0
Vsa_dummy sa_dummy 0 0

* Small array, c2top driven
Xsb sb_c1top sb_c1bot sb_c2top sb_c2bot sb_dummy caps_small
Vsb_c1top sb_c1top 0 0
Vsb_c1bot sb_c1bot 0 0
Vsb_c2top sb_c2top 0 dc {vdd / 2} ac 1
Vsb_c2bot sb_c2bot 0 0
Vsb_dummy sb_dummy 0 0

* Small array, c1bot driven
Xsc sc_c1top sc_c1bot sc_c2top sc_c2bot sc_dummy caps_small
Vsc_c1top sc_c1top 0 0
Vsc_c1bot sc_c1bot 0 dc {vdd / 2} ac 1
Vsc_c2top sc_c2top 0 0
Vsc_c2bot sc_c2bot 0 0
Vsc_dummy sc_dummy 0 0

* Small array, c2bot driven
Xsd sd_c1top sd_c1bot sd_c2top sd_c2bot sd_dummy caps_small
Vsd_c1top sd_c1top 0 0
Vsd_c1bot sd_c1bot 0 0
Vsd_c2top sd_c2top 0 0
Vsd_c2bot sd_c2bot 0 dc {vdd / 2} ac 1
Vsd_dummy sd_dummy 0 0

* Medium array, c1top driven
Xma ma_c1top ma_c1bot ma_c2top ma_c2bot ma_dummy caps_medium
Vma_c1top ma_c1top 0 dc {vdd / 2} ac 1
Vma_c1bot ma_c1bot 0 0
Vma_c2top ma_c2top 0 0
Vma_c2bot ma_c2bot 0 0
Vma_dummy ma_dummy 0 0

* Medium array, c2top driven
Xmb mb_c1top mb_c1bot mb_c2top mb_c2bot mb_dummy caps_medium
Vmb_c1top mb_c1top 0 0
Vmb_c1bot mb_c1bot 0 0
Vmb_c2top mb_c2top 0 dc {vdd / 2} ac 1
Vmb_c2bot mb_c2bot 0 0
Vmb_dummy mb_dummy 0 0

* Medium array, c1bot driven
Xmc mc_c1top mc_c1bot mc_c2top mc_c2bot mc_dummy caps_medium
Vmc_c1top mc_c1top 0 0
Vmc_c1bot mc_c1bot 0 dc {vdd / 2} ac 1
Vmc_c2top mc_c2top 0 0
Vmc_c2bot mc_c2bot 0 0
Vmc_dummy mc_dummy 0 0

* Medium array, c2bot driven
Xmd md_c1top md_c1bot md_c2top md_c2bot md_dummy caps_medium
Vmd_c1top md_c1top 0 0
Vmd_c1bot md_c1bot 0 0
Vmd_c2top md_c2top 0 0
Vmd_c2bot md_c2bot 0 dc {vdd / 2} ac 1
Vmd_dummy md_dummy 0 0

* Large array, c1top driven
Xla la_c1top la_c1bot la_c2top la_c2bot la_dummy caps_large
Vla_c1top la_c1top 0 dc {vdd / 2} ac 1
Vla_c1bot la_c1bot 0 0
Vla_c2top la_c2top 0 0
Vla_c2bot la_c2bot 0 0
Vla_dummy la_dummy 0 0

* Large array, c2top driven
Xlb lb_c1top lb_c1bot lb_c2top lb_c2bot lb_dummy caps_large
Vlb_c1top lb_c1top 0 0
Vlb_c1bot lb_c1bot 0 0
Vlb_c2top lb_c2top 0 dc {vdd / 2} ac 1
Vlb_c2bot lb_c2bot 0 0
Vlb_dummy lb_dummy 0 0

* Large array, c1bot driven
Xlc lc_c1top lc_c1bot lc_c2top lc_c2bot lc_dummy caps_large
Vlc_c1top lc_c1top 0 0
Vlc_c1bot lc_c1bot 0 dc {vdd / 2} ac 1
Vlc_c2top lc_c2top 0 0
Vlc_c2bot lc_c2bot 0 0
Vlc_dummy lc_dummy 0 0

* Large array, c2bot driven
Xld ld_c1top ld_c1bot ld_c2top ld_c2bot ld_dummy caps_large
Vld_c1top ld_c1top 0 0
Vld_c1bot ld_c1bot 0 0
Vld_c2top ld_c2top 0 0
Vld_c2bot ld_c2bot 0 dc {vdd / 2} ac 1
Vld_dummy ld_dummy 0 0

.control
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let c1_small_ff = imag(i(vsa_c1bot)) / omega * 1e15
let c2_small_ff = imag(i(vsb_c2bot)) / omega * 1e15
let c1top_small_ff = imag(-i(vsa_c1top) - i(vsa_c1bot) - i(vsa_c2top) - i(vsa_c2bot)) / omega * 1e15
let c2top_small_ff = imag(-i(vsb_c2top) - i(vsb_c1top) - i(vsb_c1bot) - i(vsb_c2bot)) / omega * 1e15
let c1bot_small_ff = imag(-i(vsc_c1bot) - i(vsc_c1top) - i(vsc_c2top) - i(vsc_c2bot)) / omega * 1e15
let c2bot_small_ff = imag(-i(vsd_c2bot) - i(vsd_c1top) - i(vsd_c1bot) - i(vsd_c2top)) / omega * 1e15
let error_small_pct = (c1_small_ff / c2_small_ff / 4.0 - 1) * 100
print error_small_pct c1_small_ff c2_small_ff c1top_small_ff c1bot_small_ff c2top_small_ff c2bot_small_ff
let c1_medium_ff = imag(i(vma_c1bot)) / omega * 1e15
let c2_medium_ff = imag(i(vmb_c2bot)) / omega * 1e15
let c1top_medium_ff = imag(-i(vma_c1top) - i(vma_c1bot) - i(vma_c2top) - i(vma_c2bot)) / omega * 1e15
let c2top_medium_ff = imag(-i(vmb_c2top) - i(vmb_c1top) - i(vmb_c1bot) - i(vmb_c2bot)) / omega * 1e15
let c1bot_medium_ff = imag(-i(vmc_c1bot) - i(vmc_c1top) - i(vmc_c2top) - i(vmc_c2bot)) / omega * 1e15
let c2bot_medium_ff = imag(-i(vmd_c2bot) - i(vmd_c1top) - i(vmd_c1bot) - i(vmd_c2top)) / omega * 1e15
let error_medium_pct = (c1_medium_ff / c2_medium_ff / 3.0 - 1) * 100
print error_medium_pct c1_medium_ff c2_medium_ff c1top_medium_ff c1bot_medium_ff c2top_medium_ff c2bot_medium_ff
let c1_large_ff = imag(i(vla_c1bot)) / omega * 1e15
let c2_large_ff = imag(i(vlb_c2bot)) / omega * 1e15
let c1top_large_ff = imag(-i(vla_c1top) - i(vla_c1bot) - i(vla_c2top) - i(vla_c2bot)) / omega * 1e15
let c2top_large_ff = imag(-i(vlb_c2top) - i(vlb_c1top) - i(vlb_c1bot) - i(vlb_c2bot)) / omega * 1e15
let c1bot_large_ff = imag(-i(vlc_c1bot) - i(vlc_c1top) - i(vlc_c2top) - i(vlc_c2bot)) / omega * 1e15
let c2bot_large_ff = imag(-i(vld_c2bot) - i(vld_c1top) - i(vld_c1bot) - i(vld_c2top)) / omega * 1e15
let error_large_pct = (c1_large_ff / c2_large_ff / 5.3 - 1) * 100
print error_large_pct c1_large_ff c2_large_ff c1top_large_ff c1bot_large_ff c2top_large_ff c2bot_large_ff
.endc
.end
