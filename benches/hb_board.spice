* hopbridge board

* Sources that each deck defines:
*   VSUPH vddh_s 0, VSUPL vddl_s 0, VPDS pd_s 0, VCLKS clk_s 0
*   VTHPS thp_s out, VTHVS thv_s out (thresholds referred to the output node)

* macro
XDUT sw swk fb vthp vthv pd clk ready iref vddh vddl agnd pgnd hb_top

* VDDH supply and decoupling
RSUPH vddh_s vddh_b 10m
CDECH vddh_b vddh_esr 1u
RESRH vddh_esr 0 20m
LBWVDDH vddh_b vddh_w 2n
RBWVDDH vddh_w vddh 0.1

* VDDL supply and decoupling
RSUPL vddl_s vddl_b 10m
CDECL vddl_b vddl_esr 100n
RESRL vddl_esr 0 20m
LBWVDDL vddl_b vddl_w 2n
RBWVDDL vddl_w vddl 0.1

* grounds
LBWAGND agnd agnd_w 2n
RBWAGND agnd_w 0 0.1
LBWPGND pgnd pgnd_w 2n
RBWPGND pgnd_w 0 0.1

* switch node and coil
LBWSW sw sw_w 2n
RBWSW sw_w sw_b 0.1
LCOIL sw_b coil_dcr 10u
RDCR coil_dcr out 1
RQCOIL sw_b coil_dcr 4.0k ; with the DCR, Q = 30 at 1.4 MHz

* Kelvin sense pads
LBWSWK swk swk_w 2n
RBWSWK swk_w sw_b 0.1
LBWFB fb fb_w 2n
RBWFB fb_w out 0.1

* output network
* Each deck sets its own start. A deck that ramps VDDH pre-charges the output to VDDH/2 with .ic.
* Keep the ESR in series with both capacitors. Without it their companion conductance sits on
* the output node, where the threshold sources attach, and the round-off in those sources'
* branch currents exceeds abstol, so a step at a clock edge can fail to converge.
COUT out cout_esr 1u
RESROUT cout_esr 0 10m
RESRCOUPLE out couple_esr 50m
CCOUPLE couple_esr load 220u
RLOAD load 0 32

* thresholds through 10 kOhm
RTHP thp_s vthp 10k
RTHV thv_s vthv 10k

* power-down, clock and reference
RPD pd_s pd 1k
RCLK clk_s clk 50
* The reference's output supply, VIREFS, carries only what the pin takes. Its reference side
* runs from a supply of its own, so no bench counts the mirror's diode current.
VIREFS iref_s 0 {vdd}
VIREFREF iref_ref 0 {vdd}
XIREF iref iref_s iref_ref hb_iref_source
.include hb_iref_source.spice

* pad and ESD capacitance of each pin, with its series resistance
CPADSW sw sw_pad 0.5p
RPADSW sw_pad 0 20
CPADSWK swk swk_pad 0.5p
RPADSWK swk_pad 0 20
CPADFB fb fb_pad 0.5p
RPADFB fb_pad 0 20
CPADVTHP vthp vthp_pad 0.5p
RPADVTHP vthp_pad 0 20
CPADVTHV vthv vthv_pad 0.5p
RPADVTHV vthv_pad 0 20
CPADPD pd pd_pad 0.5p
RPADPD pd_pad 0 20
CPADCLK clk clk_pad 0.5p
RPADCLK clk_pad 0 20
CPADREADY ready ready_pad 0.5p
RPADREADY ready_pad 0 20
CPADIREF iref iref_pad 0.5p
RPADIREF iref_pad 0 20
CPADVDDH vddh vddh_pad 0.5p
RPADVDDH vddh_pad 0 20
CPADVDDL vddl vddl_pad 0.5p
RPADVDDL vddl_pad 0 20
