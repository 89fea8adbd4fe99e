* MCML ring
.subckt ring run runb ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n vbn vbp vdd vss
* closer inverts, stages follow
Xclose ph5p ph5n run runb ph0p ph0n vbn vbp vdd vss mcml_closer
Xs1 ph0p ph0n ph1p ph1n vbn vbp vdd vss mcml_stage
Xs2 ph1p ph1n ph2p ph2n vbn vbp vdd vss mcml_stage
Xs3 ph2p ph2n ph3p ph3n vbn vbp vdd vss mcml_stage
Xs4 ph3p ph3n ph4p ph4n vbn vbp vdd vss mcml_stage
Xs5 ph4p ph4n ph5p ph5n vbn vbp vdd vss mcml_stage
.ends ring
