mismatch: current spread of 100 separate unit cells at the macro's bias
.include ../build/netlist/dac_unit.spice
.include ../build/netlist/dac_bias.spice

vdda vdda 0 {vdd}
vhost vhost 0 {vdd}
ihost mirror 0 31.75u
xhost1 mirror mirror vhost vhost sg13_hv_pmos w=32u l=2u ng=1 m=1
xhost2 iref mirror vhost vhost sg13_hv_pmos w=32u l=2u ng=1 m=1
vpd pd 0 0
xbias iref pd vbn vcas vbd vcg vdda 0 sr dac_bias
* the bias block's reference sources, drawn in the array's source matrix
xr0 sr vbn 0 0 sg13_lv_nmos w=3u l=3u ng=1 m=1
xr1 sr vbn 0 0 sg13_lv_nmos w=3u l=3u ng=1 m=1
.nodeset v(vbn)=0.53 v(vcas)=1.16 v(vbd)=0.41 v(xbias.pg)=0.64

* driver levels, base-high 0.10 V under VDDA with a 0.30 V swing; every unit
* steers into its own sense source at the outputs' midscale level
vbp bp 0 {vdd - 0.1}
vbn_low bn 0 {vdd - 0.4}
vout out 0 {vdd - 0.2}
xu0 o0 out bp bn vbn vcas 0 s0 dac_unit
vs0 out o0 0
xu1 o1 out bp bn vbn vcas 0 s1 dac_unit
vs1 out o1 0
xu2 o2 out bp bn vbn vcas 0 s2 dac_unit
vs2 out o2 0
xu3 o3 out bp bn vbn vcas 0 s3 dac_unit
vs3 out o3 0
xu4 o4 out bp bn vbn vcas 0 s4 dac_unit
vs4 out o4 0
xu5 o5 out bp bn vbn vcas 0 s5 dac_unit
vs5 out o5 0
xu6 o6 out bp bn vbn vcas 0 s6 dac_unit
vs6 out o6 0
xu7 o7 out bp bn vbn vcas 0 s7 dac_unit
vs7 out o7 0
xu8 o8 out bp bn vbn vcas 0 s8 dac_unit
vs8 out o8 0
xu9 o9 out bp bn vbn vcas 0 s9 dac_unit
vs9 out o9 0
xu10 o10 out bp bn vbn vcas 0 s10 dac_unit
vs10 out o10 0
xu11 o11 out bp bn vbn vcas 0 s11 dac_unit
vs11 out o11 0
xu12 o12 out bp bn vbn vcas 0 s12 dac_unit
vs12 out o12 0
xu13 o13 out bp bn vbn vcas 0 s13 dac_unit
vs13 out o13 0
xu14 o14 out bp bn vbn vcas 0 s14 dac_unit
vs14 out o14 0
xu15 o15 out bp bn vbn vcas 0 s15 dac_unit
vs15 out o15 0
xu16 o16 out bp bn vbn vcas 0 s16 dac_unit
vs16 out o16 0
xu17 o17 out bp bn vbn vcas 0 s17 dac_unit
vs17 out o17 0
xu18 o18 out bp bn vbn vcas 0 s18 dac_unit
vs18 out o18 0
xu19 o19 out bp bn vbn vcas 0 s19 dac_unit
vs19 out o19 0
xu20 o20 out bp bn vbn vcas 0 s20 dac_unit
vs20 out o20 0
xu21 o21 out bp bn vbn vcas 0 s21 dac_unit
vs21 out o21 0
xu22 o22 out bp bn vbn vcas 0 s22 dac_unit
vs22 out o22 0
xu23 o23 out bp bn vbn vcas 0 s23 dac_unit
vs23 out o23 0
xu24 o24 out bp bn vbn vcas 0 s24 dac_unit
vs24 out o24 0
xu25 o25 out bp bn vbn vcas 0 s25 dac_unit
vs25 out o25 0
xu26 o26 out bp bn vbn vcas 0 s26 dac_unit
vs26 out o26 0
xu27 o27 out bp bn vbn vcas 0 s27 dac_unit
vs27 out o27 0
xu28 o28 out bp bn vbn vcas 0 s28 dac_unit
vs28 out o28 0
xu29 o29 out bp bn vbn vcas 0 s29 dac_unit
vs29 out o29 0
xu30 o30 out bp bn vbn vcas 0 s30 dac_unit
vs30 out o30 0
xu31 o31 out bp bn vbn vcas 0 s31 dac_unit
vs31 out o31 0
xu32 o32 out bp bn vbn vcas 0 s32 dac_unit
vs32 out o32 0
xu33 o33 out bp bn vbn vcas 0 s33 dac_unit
vs33 out o33 0
xu34 o34 out bp bn vbn vcas 0 s34 dac_unit
vs34 out o34 0
xu35 o35 out bp bn vbn vcas 0 s35 dac_unit
vs35 out o35 0
xu36 o36 out bp bn vbn vcas 0 s36 dac_unit
vs36 out o36 0
xu37 o37 out bp bn vbn vcas 0 s37 dac_unit
vs37 out o37 0
xu38 o38 out bp bn vbn vcas 0 s38 dac_unit
vs38 out o38 0
xu39 o39 out bp bn vbn vcas 0 s39 dac_unit
vs39 out o39 0
xu40 o40 out bp bn vbn vcas 0 s40 dac_unit
vs40 out o40 0
xu41 o41 out bp bn vbn vcas 0 s41 dac_unit
vs41 out o41 0
xu42 o42 out bp bn vbn vcas 0 s42 dac_unit
vs42 out o42 0
xu43 o43 out bp bn vbn vcas 0 s43 dac_unit
vs43 out o43 0
xu44 o44 out bp bn vbn vcas 0 s44 dac_unit
vs44 out o44 0
xu45 o45 out bp bn vbn vcas 0 s45 dac_unit
vs45 out o45 0
xu46 o46 out bp bn vbn vcas 0 s46 dac_unit
vs46 out o46 0
xu47 o47 out bp bn vbn vcas 0 s47 dac_unit
vs47 out o47 0
xu48 o48 out bp bn vbn vcas 0 s48 dac_unit
vs48 out o48 0
xu49 o49 out bp bn vbn vcas 0 s49 dac_unit
vs49 out o49 0
xu50 o50 out bp bn vbn vcas 0 s50 dac_unit
vs50 out o50 0
xu51 o51 out bp bn vbn vcas 0 s51 dac_unit
vs51 out o51 0
xu52 o52 out bp bn vbn vcas 0 s52 dac_unit
vs52 out o52 0
xu53 o53 out bp bn vbn vcas 0 s53 dac_unit
vs53 out o53 0
xu54 o54 out bp bn vbn vcas 0 s54 dac_unit
vs54 out o54 0
xu55 o55 out bp bn vbn vcas 0 s55 dac_unit
vs55 out o55 0
xu56 o56 out bp bn vbn vcas 0 s56 dac_unit
vs56 out o56 0
xu57 o57 out bp bn vbn vcas 0 s57 dac_unit
vs57 out o57 0
xu58 o58 out bp bn vbn vcas 0 s58 dac_unit
vs58 out o58 0
xu59 o59 out bp bn vbn vcas 0 s59 dac_unit
vs59 out o59 0
xu60 o60 out bp bn vbn vcas 0 s60 dac_unit
vs60 out o60 0
xu61 o61 out bp bn vbn vcas 0 s61 dac_unit
vs61 out o61 0
xu62 o62 out bp bn vbn vcas 0 s62 dac_unit
vs62 out o62 0
xu63 o63 out bp bn vbn vcas 0 s63 dac_unit
vs63 out o63 0
xu64 o64 out bp bn vbn vcas 0 s64 dac_unit
vs64 out o64 0
xu65 o65 out bp bn vbn vcas 0 s65 dac_unit
vs65 out o65 0
xu66 o66 out bp bn vbn vcas 0 s66 dac_unit
vs66 out o66 0
xu67 o67 out bp bn vbn vcas 0 s67 dac_unit
vs67 out o67 0
xu68 o68 out bp bn vbn vcas 0 s68 dac_unit
vs68 out o68 0
xu69 o69 out bp bn vbn vcas 0 s69 dac_unit
vs69 out o69 0
xu70 o70 out bp bn vbn vcas 0 s70 dac_unit
vs70 out o70 0
xu71 o71 out bp bn vbn vcas 0 s71 dac_unit
vs71 out o71 0
xu72 o72 out bp bn vbn vcas 0 s72 dac_unit
vs72 out o72 0
xu73 o73 out bp bn vbn vcas 0 s73 dac_unit
vs73 out o73 0
xu74 o74 out bp bn vbn vcas 0 s74 dac_unit
vs74 out o74 0
xu75 o75 out bp bn vbn vcas 0 s75 dac_unit
vs75 out o75 0
xu76 o76 out bp bn vbn vcas 0 s76 dac_unit
vs76 out o76 0
xu77 o77 out bp bn vbn vcas 0 s77 dac_unit
vs77 out o77 0
xu78 o78 out bp bn vbn vcas 0 s78 dac_unit
vs78 out o78 0
xu79 o79 out bp bn vbn vcas 0 s79 dac_unit
vs79 out o79 0
xu80 o80 out bp bn vbn vcas 0 s80 dac_unit
vs80 out o80 0
xu81 o81 out bp bn vbn vcas 0 s81 dac_unit
vs81 out o81 0
xu82 o82 out bp bn vbn vcas 0 s82 dac_unit
vs82 out o82 0
xu83 o83 out bp bn vbn vcas 0 s83 dac_unit
vs83 out o83 0
xu84 o84 out bp bn vbn vcas 0 s84 dac_unit
vs84 out o84 0
xu85 o85 out bp bn vbn vcas 0 s85 dac_unit
vs85 out o85 0
xu86 o86 out bp bn vbn vcas 0 s86 dac_unit
vs86 out o86 0
xu87 o87 out bp bn vbn vcas 0 s87 dac_unit
vs87 out o87 0
xu88 o88 out bp bn vbn vcas 0 s88 dac_unit
vs88 out o88 0
xu89 o89 out bp bn vbn vcas 0 s89 dac_unit
vs89 out o89 0
xu90 o90 out bp bn vbn vcas 0 s90 dac_unit
vs90 out o90 0
xu91 o91 out bp bn vbn vcas 0 s91 dac_unit
vs91 out o91 0
xu92 o92 out bp bn vbn vcas 0 s92 dac_unit
vs92 out o92 0
xu93 o93 out bp bn vbn vcas 0 s93 dac_unit
vs93 out o93 0
xu94 o94 out bp bn vbn vcas 0 s94 dac_unit
vs94 out o94 0
xu95 o95 out bp bn vbn vcas 0 s95 dac_unit
vs95 out o95 0
xu96 o96 out bp bn vbn vcas 0 s96 dac_unit
vs96 out o96 0
xu97 o97 out bp bn vbn vcas 0 s97 dac_unit
vs97 out o97 0
xu98 o98 out bp bn vbn vcas 0 s98 dac_unit
vs98 out o98 0
xu99 o99 out bp bn vbn vcas 0 s99 dac_unit
vs99 out o99 0

.control
set num_threads=1
op
let current = vector(100)
let unit = 0
while unit < 100
  let current[unit] = i(vs$&unit)
  let unit = unit + 1
end
let mean_ua = mean(current) * 1e6
let sigma_pct = 100 * sqrt(mean((current - mean(current))^2)) / mean(current)
print mean_ua sigma_pct
rusage
.endc
.end
