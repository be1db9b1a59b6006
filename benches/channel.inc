* Channel fixture
.include $ROOT/benches/fixture.inc

* enable tied high
ren vdd en 1k

xdut in out vcm iref_pin en trim2 trim1 trim0 vdd 0 abbintdiff
