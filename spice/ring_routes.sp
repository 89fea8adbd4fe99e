* Ring phase routes
.subckt ring_routes ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n vbn vbp vdd vss
* Wires only: the ring's phase routes and rails with each cell replaced by its rails, so that
* the extraction holds the routing between the cells and none of their own tracks.
.ends ring_routes
