* steady-state drive of the analog part

.include fixture.inc
.param boost=0

* pd low and boost from a logic output, as after wake-up
vpd pd_src 0 dc 0
rpd pd_src pd 1k
vboost boost_src 0 dc {boost*vddl}
rboost boost_src boost 1k
xwire_boost boost 0 cparasitic c=10f
