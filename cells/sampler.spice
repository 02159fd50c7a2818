* Bottom-plate SC input branch with reference DAC
.subckt sampler in sum vcm ra rb bit bitb p1 p1b p1e p1eb p2 p2b vdd vss side=31.55u wsw=6u

* sampling capacitor, top plate on the summing side
xcs top bottom cap_cmim w={side} l={side} ; 1.5 pF default, 0.25 pF at 12.86u

* p1 input switch
xs1n bottom p1 in vss sg13_lv_nmos w={wsw} l=0.5u ad={wsw*0.3e-6} as={wsw*0.3e-6} pd={2*(wsw+0.3e-6)} ps={2*(wsw+0.3e-6)} ; L=0.5u keeps the threshold low at ss_cold
xs1p bottom p1b in vdd sg13_lv_pmos w={wsw} l=0.2u ad={wsw*0.3e-6} as={wsw*0.3e-6} pd={2*(wsw+0.3e-6)} ps={2*(wsw+0.3e-6)} ; 3 kohm TG at 0.6 V, ss_cold

* early vcm switch, opens first
xs2n top p1e vcm vss sg13_lv_nmos w={wsw} l=0.5u ad={wsw*0.3e-6} as={wsw*0.3e-6} pd={2*(wsw+0.3e-6)} ps={2*(wsw+0.3e-6)} ; L=0.5u keeps the threshold low at ss_cold
xs2p top p1eb vcm vdd sg13_lv_pmos w={wsw} l=0.2u ad={wsw*0.3e-6} as={wsw*0.3e-6} pd={2*(wsw+0.3e-6)} ps={2*(wsw+0.3e-6)} ; 3 kohm TG at 0.6 V, ss_cold

* p2 to the summing node
xs3n top p2 sum vss sg13_lv_nmos w={wsw} l=0.5u ad={wsw*0.3e-6} as={wsw*0.3e-6} pd={2*(wsw+0.3e-6)} ps={2*(wsw+0.3e-6)} ; summing node spans 0.45 to 0.75 V
xs3p top p2b sum vdd sg13_lv_pmos w={wsw} l=0.2u ad={wsw*0.3e-6} as={wsw*0.3e-6} pd={2*(wsw+0.3e-6)} ps={2*(wsw+0.3e-6)} ; summing node spans 0.45 to 0.75 V

* p2 to the DAC node
xs4n bottom p2 dac vss sg13_lv_nmos w={wsw} l=0.5u ad={wsw*0.3e-6} as={wsw*0.3e-6} pd={2*(wsw+0.3e-6)} ps={2*(wsw+0.3e-6)} ; passes 0.4 V and 0.8 V
xs4p bottom p2b dac vdd sg13_lv_pmos w={wsw} l=0.2u ad={wsw*0.3e-6} as={wsw*0.3e-6} pd={2*(wsw+0.3e-6)} ps={2*(wsw+0.3e-6)} ; passes 0.4 V and 0.8 V

* DAC select
xs5n dac bit ra vss sg13_lv_nmos w={wsw} l=0.5u ad={wsw*0.3e-6} as={wsw*0.3e-6} pd={2*(wsw+0.3e-6)} ps={2*(wsw+0.3e-6)} ; ra when bit=1
xs5p dac bitb ra vdd sg13_lv_pmos w={wsw} l=0.2u ad={wsw*0.3e-6} as={wsw*0.3e-6} pd={2*(wsw+0.3e-6)} ps={2*(wsw+0.3e-6)} ; ra when bit=1
xs6n dac bitb rb vss sg13_lv_nmos w={wsw} l=0.5u ad={wsw*0.3e-6} as={wsw*0.3e-6} pd={2*(wsw+0.3e-6)} ps={2*(wsw+0.3e-6)} ; rb when bit=0
xs6p dac bit rb vdd sg13_lv_pmos w={wsw} l=0.2u ad={wsw*0.3e-6} as={wsw*0.3e-6} pd={2*(wsw+0.3e-6)} ps={2*(wsw+0.3e-6)} ; rb when bit=0

* wire loads
xcw1 top vss cparasitic c=10f
xcw2 bottom vss cparasitic c=10f
xcw3 dac vss cparasitic c=5f
.ends sampler
