* lusca-power extra VOUT load at the stated limit

* 5 pF and 1 MOhm beside the bench's own 5 pF and 1 MOhm: 10 pF and 500 kOhm in all
Cload_extra vout 0 5p
Rload_extra vout 0 1meg
