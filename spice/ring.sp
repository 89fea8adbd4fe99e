* MCML ring
.subckt ring run runb ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n vbn vbp vdd vss
* closer inverts, stages follow
Xclose ph5p ph5n run runb ph0p ph0n vbn vbp vdd vss mcml_closer
Xs1 ph0p ph0n ph1p ph1n vbn vbp vdd vss mcml_stage
Xs2 ph1p ph1n ph2p ph2n vbn vbp vdd vss mcml_stage
Xs3 ph2p ph2n ph3p ph3n vbn vbp vdd vss mcml_stage
Xs4 ph3p ph3n ph4p ph4n vbn vbp vdd vss mcml_stage
Xs5 ph4p ph4n ph5p ph5n vbn vbp vdd vss mcml_stage

* Estimated phase wiring of the folded floorplan, 5 fF a net: about 20 um of Metal3 route, the
* pair's drain and gate straps, and the coupling of the differential partner.
Xw0p ph0p vss cparasitic c=5f
Xw0n ph0n vss cparasitic c=5f
Xw1p ph1p vss cparasitic c=5f
Xw1n ph1n vss cparasitic c=5f
Xw2p ph2p vss cparasitic c=5f
Xw2n ph2n vss cparasitic c=5f
Xw3p ph3p vss cparasitic c=5f
Xw3n ph3n vss cparasitic c=5f
Xw4p ph4p vss cparasitic c=5f
Xw4n ph4n vss cparasitic c=5f
Xw5p ph5p vss cparasitic c=5f
Xw5n ph5n vss cparasitic c=5f
.ends ring
