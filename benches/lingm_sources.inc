.include $ROOT/benches/lingm_supplies_loads.inc

* ENABLE FROM THE LOGIC SUPPLY
Ven ens 0 pulse({enable_low} {vdig} {ton} 10n 10n 1 2)
Ren ens en 1k
