* Shared bench environment

* supplies
vsupply vdda 0 {vdd}
vdigital vddd 0 {vddd}
vground vssa 0 0

* input network, 10 kOhm and 1 pF, fed by the deck's own source into vin_source
rinput vin_source vin 10k
cinput vin 0 1p

* start level through 1 kOhm and 10 pF
vstartlevel vstart_source 0 0.1
rstartlevel vstart_source vstart 1k
cstartlevel vstart 0 10p

* 100 nA reference sink with 10 GOhm beside it
ireference iref 0 100n
rreference iref 0 10G
