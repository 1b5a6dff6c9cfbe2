* Supplies, the reference current with its finite output resistance, and vref behind its
* buffer's resistance, for the decks that run the whole column.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref avdd iref 5u
riref avdd iref 100meg
vvrefs vrefs 0 {vreset}
xrvref vrefs vref 0 sky130_fd_pr__res_high_po w=1 l=3
xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
