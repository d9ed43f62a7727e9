.subckt precharge vdd vss vctl vint pre mid ready

* control decode
xmi1 preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ inverter
xmi2 preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter
xmi3 midb mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ inverter
xmi4 midb mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter
xmi5 gmid midb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives 28u of switch gate
xmi6 gmid midb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives 28u of switch gate

* gpre = nor(preb, mid), mid wins over pre
xmp1 gpre preb p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pull-up
xmp2 p1 mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pull-up
xmp3 gpre preb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pull-down
xmp4 gpre mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pull-down

* string enable, on with pre, off only after both tap switches are open
xms1 nbot pre s1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ nor3 series pull-up
xms2 s1 gpre s2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ nor3 series pull-up
xms3 s2 gmid vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ nor3 series pull-up
xms4 nbot pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ nor3 pull-down
xms5 nbot gpre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ nor3 pull-down
xms6 nbot gmid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ nor3 pull-down
xms7 gbot nbot vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the 40u switch
xms8 gbot nbot vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the 40u switch

* drive divider, 1.5 kohm, taps at 5/24 and 10/24 of vdd
* the string hangs from vdd and is switched at the bottom. while idle every tap
* sits at vdd, so each open tap switch has its vctl or vint side as source and a
* negative gate-source voltage, which keeps the hot leakage low.
xrc vdd tmid vss rppd w=4u l=13.24u $ 875 ohm
xrb tmid tfast vss rppd w=4u l=4.55u $ 312 ohm
xra tfast sbot vss rppd w=4u l=4.3u $ 296 ohm plus the switch
xmbot sbot gbot vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u $ about 20 ohm, small against the string

* tap switches
xmfi vint gpre tfast vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ about 150 ohm into 40 pf
xmfc vctl gpre tfast vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds vctl against r1
xmmi vint gmid tmid vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ settles c1 within 80 ns
xmmc vctl gmid tmid vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ holds vctl against r1

* reference divider for the ready window, 48 kohm
* its taps are kept off the drive divider, which c1 pulls hard at first.
xmref rtop preb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 50 ua of string and tails, small drop
xrt rtop thi vss rppd w=1u l=141.06u $ 36.4 kohm
xrm thi tlo vss rppd w=1u l=12.19u $ 3.2 kohm, window of +-40 mv
xrl tlo vss vss rppd w=1u l=32.43u $ 8.4 kohm

* low comparator, cb1 low while vctl is above tlo
xrtl rtop sl vss rppd w=1u l=194.4u $ 50 kohm tail, about 12 ua
xml1 dl vctl sl sl sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ pmos pair for a 0.25 v input, bulk at source
xml2 ol tlo sl sl sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ pair with xml1
xml3 dl dl vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror load
xml4 ol dl vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror load
xml5 cb1 vss rtop vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak pull-up
xml6 cb1 ol vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gain stage

* high comparator, cb2 low while vctl is below thi
xrth rtop sh vss rppd w=1u l=194.4u $ 50 kohm tail, about 12 ua
xmh1 dh thi sh sh sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ pmos pair for a 0.25 v input, bulk at source
xmh2 oh vctl sh sh sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ pair with xmh1
xmh3 dh dh vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror load
xmh4 oh dh vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror load
xmh5 cb2 vss rtop vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak pull-up
xmh6 cb2 oh vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gain stage

* ready enable, slow on and fast off
* the comparators pass through false states while they power up, so ready is held
* low for about 15 ns after gpre rises. the window outputs are active low for the
* same reason, so a stage that has not started yet reads as outside the window.
xmd1 d1 gpre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast release
xmd2 d1 gpre vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ slow pull-down sets the delay
xcd d1 vss cap_cmim w=14u l=14u $ 0.3 pf delay
xmd3 d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ inverter
xmd4 d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter
xmd5 denb d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ inverter
xmd6 denb d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter

* ready = nor(denb, cb1, cb2)
xmr1 ready denb r1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ series pull-up
xmr2 r1 cb1 r2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ series pull-up
xmr3 r2 cb2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ series pull-up
xmr4 ready denb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pull-down
xmr5 ready cb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pull-down
xmr6 ready cb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pull-down
.ends precharge
