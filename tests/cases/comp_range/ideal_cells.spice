* ideal cells for the comp bench's input range search

* sense network with ideal parts, 10 us
.subckt hb_sense SWK SNS FB AGND
RSENSE SWK SNS 100k
CSENSE SNS FB 100p
.ends hb_sense

* A comparator that follows its inputs only while INN lies between VDDH/2 + window_low and
* VDDH/2 + window_high, and holds its output low outside, through a 1 ns RC.
.subckt hb_comparator INP INN EN IBIAS OUT VDDH AGND
RBIAS IBIAS VDDH 10k
REN EN AGND 1meg
BDECIDE DECIDED AGND v = v(VDDH) * u(v(INP) - v(INN))
+ * u(v(INN) - v(VDDH)/2 - window_low) * u(v(VDDH)/2 + window_high - v(INN))
RFILTER DECIDED OUT 1k
CFILTER OUT AGND 1p
.ends hb_comparator
