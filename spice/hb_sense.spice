* hb_sense

.subckt hb_sense SWK SNS FB AGND

* sense resistor
XRSENSE SWK SNS AGND rhigh w=1e-6 l=67.56e-6 b=0 m=1 ; 100 kOhm at 27 C for 10 us with 100 pF, length includes the heads

* sense capacitor, top plate on SNS
XCSENSE1 SNS FB cap_cmim w=129e-6 l=129e-6 ; 25 pF unit of four
XCSENSE2 SNS FB cap_cmim w=129e-6 l=129e-6 ; 25 pF unit of four
XCSENSE3 SNS FB cap_cmim w=129e-6 l=129e-6 ; 25 pF unit of four
XCSENSE4 SNS FB cap_cmim w=129e-6 l=129e-6 ; 25 pF unit of four

* wire
CWSNS SNS AGND 50f ; route to both comparator inputs

.ends hb_sense
