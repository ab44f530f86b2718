caulkrail driver en latch against fire's rising edge
.include ../spice/caulkrail_driver.sp
.include ../spice/caulkrail_switch.sp

* Each copy is a driver with its switch and MIM pair, fed by its own fire and
* en. fire pulses at the high band's 100 MHz with the detector's 3.7 ns det
* width (det_cmp, tt), and en changes once, at the copy's offset from the
* rising edge of the third pulse. en_rise = 0 steps en from 1 to 0, and
* en_rise = 1 from 0 to 1. Copies 00 to 55 step the offset by 20 ps from
* -800 to +300 ps, copies 56 to 64 cover the rest of the period in 1 ns steps.
.param en_rise=0
.param period=10n width=3.7n tedge=150p ten=200p
.param t_first=5n
.param t_write={t_first + 2*period}
.param t_save={t_first - 2n}
.param t_stop={t_write + period + 5n}
.csparam t_stop={t_stop}
.csparam t_save={t_save}
.csparam t_write={t_write}
.csparam t_first={t_first}
.csparam period={period}
.csparam width={width}
.csparam en_rise={en_rise}
.csparam vddv={vdd}

* die rail
Vdd vdd 0 {vdd}

* fire and en of one copy, switch and MIM pair as in benches/driver.sp
.subckt en_point vdd fire en sn sp pn pp hn hp offset=0
Vfire fsrc 0 PULSE(0 {vdd} {t_first-tedge/2} {tedge} {tedge} {width-tedge} {period})
Rfire fsrc fire 200
Ven ensrc 0 PWL(0 {vdd*(1-en_rise)} {t_write+offset-ten/2} {vdd*(1-en_rise)} {t_write+offset+ten/2} {vdd*en_rise})
Ren ensrc en 1k
Xsw vdd 0 a b sn sp pn pp hn hp 0 0 0 0 caulkrail_switch
XC1 vdd a sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC2 b 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
* estimated bottom-plate and wiring load where C1's bottom plate moves
Cpa a 0 1p
.ends

* fine steps around fire's rising edge
Xd00 vdd 0 fire00 en00 0 sn00 sp00 pn00 pp00 hn00 hp00 caulkrail_driver
Xp00 vdd fire00 en00 sn00 sp00 pn00 pp00 hn00 hp00 en_point offset=-800p
Xd01 vdd 0 fire01 en01 0 sn01 sp01 pn01 pp01 hn01 hp01 caulkrail_driver
Xp01 vdd fire01 en01 sn01 sp01 pn01 pp01 hn01 hp01 en_point offset=-780p
Xd02 vdd 0 fire02 en02 0 sn02 sp02 pn02 pp02 hn02 hp02 caulkrail_driver
Xp02 vdd fire02 en02 sn02 sp02 pn02 pp02 hn02 hp02 en_point offset=-760p
Xd03 vdd 0 fire03 en03 0 sn03 sp03 pn03 pp03 hn03 hp03 caulkrail_driver
Xp03 vdd fire03 en03 sn03 sp03 pn03 pp03 hn03 hp03 en_point offset=-740p
Xd04 vdd 0 fire04 en04 0 sn04 sp04 pn04 pp04 hn04 hp04 caulkrail_driver
Xp04 vdd fire04 en04 sn04 sp04 pn04 pp04 hn04 hp04 en_point offset=-720p
Xd05 vdd 0 fire05 en05 0 sn05 sp05 pn05 pp05 hn05 hp05 caulkrail_driver
Xp05 vdd fire05 en05 sn05 sp05 pn05 pp05 hn05 hp05 en_point offset=-700p
Xd06 vdd 0 fire06 en06 0 sn06 sp06 pn06 pp06 hn06 hp06 caulkrail_driver
Xp06 vdd fire06 en06 sn06 sp06 pn06 pp06 hn06 hp06 en_point offset=-680p
Xd07 vdd 0 fire07 en07 0 sn07 sp07 pn07 pp07 hn07 hp07 caulkrail_driver
Xp07 vdd fire07 en07 sn07 sp07 pn07 pp07 hn07 hp07 en_point offset=-660p
Xd08 vdd 0 fire08 en08 0 sn08 sp08 pn08 pp08 hn08 hp08 caulkrail_driver
Xp08 vdd fire08 en08 sn08 sp08 pn08 pp08 hn08 hp08 en_point offset=-640p
Xd09 vdd 0 fire09 en09 0 sn09 sp09 pn09 pp09 hn09 hp09 caulkrail_driver
Xp09 vdd fire09 en09 sn09 sp09 pn09 pp09 hn09 hp09 en_point offset=-620p
Xd10 vdd 0 fire10 en10 0 sn10 sp10 pn10 pp10 hn10 hp10 caulkrail_driver
Xp10 vdd fire10 en10 sn10 sp10 pn10 pp10 hn10 hp10 en_point offset=-600p
Xd11 vdd 0 fire11 en11 0 sn11 sp11 pn11 pp11 hn11 hp11 caulkrail_driver
Xp11 vdd fire11 en11 sn11 sp11 pn11 pp11 hn11 hp11 en_point offset=-580p
Xd12 vdd 0 fire12 en12 0 sn12 sp12 pn12 pp12 hn12 hp12 caulkrail_driver
Xp12 vdd fire12 en12 sn12 sp12 pn12 pp12 hn12 hp12 en_point offset=-560p
Xd13 vdd 0 fire13 en13 0 sn13 sp13 pn13 pp13 hn13 hp13 caulkrail_driver
Xp13 vdd fire13 en13 sn13 sp13 pn13 pp13 hn13 hp13 en_point offset=-540p
Xd14 vdd 0 fire14 en14 0 sn14 sp14 pn14 pp14 hn14 hp14 caulkrail_driver
Xp14 vdd fire14 en14 sn14 sp14 pn14 pp14 hn14 hp14 en_point offset=-520p
Xd15 vdd 0 fire15 en15 0 sn15 sp15 pn15 pp15 hn15 hp15 caulkrail_driver
Xp15 vdd fire15 en15 sn15 sp15 pn15 pp15 hn15 hp15 en_point offset=-500p
Xd16 vdd 0 fire16 en16 0 sn16 sp16 pn16 pp16 hn16 hp16 caulkrail_driver
Xp16 vdd fire16 en16 sn16 sp16 pn16 pp16 hn16 hp16 en_point offset=-480p
Xd17 vdd 0 fire17 en17 0 sn17 sp17 pn17 pp17 hn17 hp17 caulkrail_driver
Xp17 vdd fire17 en17 sn17 sp17 pn17 pp17 hn17 hp17 en_point offset=-460p
Xd18 vdd 0 fire18 en18 0 sn18 sp18 pn18 pp18 hn18 hp18 caulkrail_driver
Xp18 vdd fire18 en18 sn18 sp18 pn18 pp18 hn18 hp18 en_point offset=-440p
Xd19 vdd 0 fire19 en19 0 sn19 sp19 pn19 pp19 hn19 hp19 caulkrail_driver
Xp19 vdd fire19 en19 sn19 sp19 pn19 pp19 hn19 hp19 en_point offset=-420p
Xd20 vdd 0 fire20 en20 0 sn20 sp20 pn20 pp20 hn20 hp20 caulkrail_driver
Xp20 vdd fire20 en20 sn20 sp20 pn20 pp20 hn20 hp20 en_point offset=-400p
Xd21 vdd 0 fire21 en21 0 sn21 sp21 pn21 pp21 hn21 hp21 caulkrail_driver
Xp21 vdd fire21 en21 sn21 sp21 pn21 pp21 hn21 hp21 en_point offset=-380p
Xd22 vdd 0 fire22 en22 0 sn22 sp22 pn22 pp22 hn22 hp22 caulkrail_driver
Xp22 vdd fire22 en22 sn22 sp22 pn22 pp22 hn22 hp22 en_point offset=-360p
Xd23 vdd 0 fire23 en23 0 sn23 sp23 pn23 pp23 hn23 hp23 caulkrail_driver
Xp23 vdd fire23 en23 sn23 sp23 pn23 pp23 hn23 hp23 en_point offset=-340p
Xd24 vdd 0 fire24 en24 0 sn24 sp24 pn24 pp24 hn24 hp24 caulkrail_driver
Xp24 vdd fire24 en24 sn24 sp24 pn24 pp24 hn24 hp24 en_point offset=-320p
Xd25 vdd 0 fire25 en25 0 sn25 sp25 pn25 pp25 hn25 hp25 caulkrail_driver
Xp25 vdd fire25 en25 sn25 sp25 pn25 pp25 hn25 hp25 en_point offset=-300p
Xd26 vdd 0 fire26 en26 0 sn26 sp26 pn26 pp26 hn26 hp26 caulkrail_driver
Xp26 vdd fire26 en26 sn26 sp26 pn26 pp26 hn26 hp26 en_point offset=-280p
Xd27 vdd 0 fire27 en27 0 sn27 sp27 pn27 pp27 hn27 hp27 caulkrail_driver
Xp27 vdd fire27 en27 sn27 sp27 pn27 pp27 hn27 hp27 en_point offset=-260p
Xd28 vdd 0 fire28 en28 0 sn28 sp28 pn28 pp28 hn28 hp28 caulkrail_driver
Xp28 vdd fire28 en28 sn28 sp28 pn28 pp28 hn28 hp28 en_point offset=-240p
Xd29 vdd 0 fire29 en29 0 sn29 sp29 pn29 pp29 hn29 hp29 caulkrail_driver
Xp29 vdd fire29 en29 sn29 sp29 pn29 pp29 hn29 hp29 en_point offset=-220p
Xd30 vdd 0 fire30 en30 0 sn30 sp30 pn30 pp30 hn30 hp30 caulkrail_driver
Xp30 vdd fire30 en30 sn30 sp30 pn30 pp30 hn30 hp30 en_point offset=-200p
Xd31 vdd 0 fire31 en31 0 sn31 sp31 pn31 pp31 hn31 hp31 caulkrail_driver
Xp31 vdd fire31 en31 sn31 sp31 pn31 pp31 hn31 hp31 en_point offset=-180p
Xd32 vdd 0 fire32 en32 0 sn32 sp32 pn32 pp32 hn32 hp32 caulkrail_driver
Xp32 vdd fire32 en32 sn32 sp32 pn32 pp32 hn32 hp32 en_point offset=-160p
Xd33 vdd 0 fire33 en33 0 sn33 sp33 pn33 pp33 hn33 hp33 caulkrail_driver
Xp33 vdd fire33 en33 sn33 sp33 pn33 pp33 hn33 hp33 en_point offset=-140p
Xd34 vdd 0 fire34 en34 0 sn34 sp34 pn34 pp34 hn34 hp34 caulkrail_driver
Xp34 vdd fire34 en34 sn34 sp34 pn34 pp34 hn34 hp34 en_point offset=-120p
Xd35 vdd 0 fire35 en35 0 sn35 sp35 pn35 pp35 hn35 hp35 caulkrail_driver
Xp35 vdd fire35 en35 sn35 sp35 pn35 pp35 hn35 hp35 en_point offset=-100p
Xd36 vdd 0 fire36 en36 0 sn36 sp36 pn36 pp36 hn36 hp36 caulkrail_driver
Xp36 vdd fire36 en36 sn36 sp36 pn36 pp36 hn36 hp36 en_point offset=-80p
Xd37 vdd 0 fire37 en37 0 sn37 sp37 pn37 pp37 hn37 hp37 caulkrail_driver
Xp37 vdd fire37 en37 sn37 sp37 pn37 pp37 hn37 hp37 en_point offset=-60p
Xd38 vdd 0 fire38 en38 0 sn38 sp38 pn38 pp38 hn38 hp38 caulkrail_driver
Xp38 vdd fire38 en38 sn38 sp38 pn38 pp38 hn38 hp38 en_point offset=-40p
Xd39 vdd 0 fire39 en39 0 sn39 sp39 pn39 pp39 hn39 hp39 caulkrail_driver
Xp39 vdd fire39 en39 sn39 sp39 pn39 pp39 hn39 hp39 en_point offset=-20p
Xd40 vdd 0 fire40 en40 0 sn40 sp40 pn40 pp40 hn40 hp40 caulkrail_driver
Xp40 vdd fire40 en40 sn40 sp40 pn40 pp40 hn40 hp40 en_point offset=0
Xd41 vdd 0 fire41 en41 0 sn41 sp41 pn41 pp41 hn41 hp41 caulkrail_driver
Xp41 vdd fire41 en41 sn41 sp41 pn41 pp41 hn41 hp41 en_point offset=20p
Xd42 vdd 0 fire42 en42 0 sn42 sp42 pn42 pp42 hn42 hp42 caulkrail_driver
Xp42 vdd fire42 en42 sn42 sp42 pn42 pp42 hn42 hp42 en_point offset=40p
Xd43 vdd 0 fire43 en43 0 sn43 sp43 pn43 pp43 hn43 hp43 caulkrail_driver
Xp43 vdd fire43 en43 sn43 sp43 pn43 pp43 hn43 hp43 en_point offset=60p
Xd44 vdd 0 fire44 en44 0 sn44 sp44 pn44 pp44 hn44 hp44 caulkrail_driver
Xp44 vdd fire44 en44 sn44 sp44 pn44 pp44 hn44 hp44 en_point offset=80p
Xd45 vdd 0 fire45 en45 0 sn45 sp45 pn45 pp45 hn45 hp45 caulkrail_driver
Xp45 vdd fire45 en45 sn45 sp45 pn45 pp45 hn45 hp45 en_point offset=100p
Xd46 vdd 0 fire46 en46 0 sn46 sp46 pn46 pp46 hn46 hp46 caulkrail_driver
Xp46 vdd fire46 en46 sn46 sp46 pn46 pp46 hn46 hp46 en_point offset=120p
Xd47 vdd 0 fire47 en47 0 sn47 sp47 pn47 pp47 hn47 hp47 caulkrail_driver
Xp47 vdd fire47 en47 sn47 sp47 pn47 pp47 hn47 hp47 en_point offset=140p
Xd48 vdd 0 fire48 en48 0 sn48 sp48 pn48 pp48 hn48 hp48 caulkrail_driver
Xp48 vdd fire48 en48 sn48 sp48 pn48 pp48 hn48 hp48 en_point offset=160p
Xd49 vdd 0 fire49 en49 0 sn49 sp49 pn49 pp49 hn49 hp49 caulkrail_driver
Xp49 vdd fire49 en49 sn49 sp49 pn49 pp49 hn49 hp49 en_point offset=180p
Xd50 vdd 0 fire50 en50 0 sn50 sp50 pn50 pp50 hn50 hp50 caulkrail_driver
Xp50 vdd fire50 en50 sn50 sp50 pn50 pp50 hn50 hp50 en_point offset=200p
Xd51 vdd 0 fire51 en51 0 sn51 sp51 pn51 pp51 hn51 hp51 caulkrail_driver
Xp51 vdd fire51 en51 sn51 sp51 pn51 pp51 hn51 hp51 en_point offset=220p
Xd52 vdd 0 fire52 en52 0 sn52 sp52 pn52 pp52 hn52 hp52 caulkrail_driver
Xp52 vdd fire52 en52 sn52 sp52 pn52 pp52 hn52 hp52 en_point offset=240p
Xd53 vdd 0 fire53 en53 0 sn53 sp53 pn53 pp53 hn53 hp53 caulkrail_driver
Xp53 vdd fire53 en53 sn53 sp53 pn53 pp53 hn53 hp53 en_point offset=260p
Xd54 vdd 0 fire54 en54 0 sn54 sp54 pn54 pp54 hn54 hp54 caulkrail_driver
Xp54 vdd fire54 en54 sn54 sp54 pn54 pp54 hn54 hp54 en_point offset=280p
Xd55 vdd 0 fire55 en55 0 sn55 sp55 pn55 pp55 hn55 hp55 caulkrail_driver
Xp55 vdd fire55 en55 sn55 sp55 pn55 pp55 hn55 hp55 en_point offset=300p

* coarse steps over the rest of the period
Xd56 vdd 0 fire56 en56 0 sn56 sp56 pn56 pp56 hn56 hp56 caulkrail_driver
Xp56 vdd fire56 en56 sn56 sp56 pn56 pp56 hn56 hp56 en_point offset=-5n
Xd57 vdd 0 fire57 en57 0 sn57 sp57 pn57 pp57 hn57 hp57 caulkrail_driver
Xp57 vdd fire57 en57 sn57 sp57 pn57 pp57 hn57 hp57 en_point offset=-4n
Xd58 vdd 0 fire58 en58 0 sn58 sp58 pn58 pp58 hn58 hp58 caulkrail_driver
Xp58 vdd fire58 en58 sn58 sp58 pn58 pp58 hn58 hp58 en_point offset=-3n
Xd59 vdd 0 fire59 en59 0 sn59 sp59 pn59 pp59 hn59 hp59 caulkrail_driver
Xp59 vdd fire59 en59 sn59 sp59 pn59 pp59 hn59 hp59 en_point offset=-2n
Xd60 vdd 0 fire60 en60 0 sn60 sp60 pn60 pp60 hn60 hp60 caulkrail_driver
Xp60 vdd fire60 en60 sn60 sp60 pn60 pp60 hn60 hp60 en_point offset=-1n
Xd61 vdd 0 fire61 en61 0 sn61 sp61 pn61 pp61 hn61 hp61 caulkrail_driver
Xp61 vdd fire61 en61 sn61 sp61 pn61 pp61 hn61 hp61 en_point offset=1n
Xd62 vdd 0 fire62 en62 0 sn62 sp62 pn62 pp62 hn62 hp62 caulkrail_driver
Xp62 vdd fire62 en62 sn62 sp62 pn62 pp62 hn62 hp62 en_point offset=2n
Xd63 vdd 0 fire63 en63 0 sn63 sp63 pn63 pp63 hn63 hp63 caulkrail_driver
Xp63 vdd fire63 en63 sn63 sp63 pn63 pp63 hn63 hp63 en_point offset=3n
Xd64 vdd 0 fire64 en64 0 sn64 sp64 pn64 pp64 hn64 hp64 caulkrail_driver
Xp64 vdd fire64 en64 sn64 sp64 pn64 pp64 hn64 hp64 en_point offset=4n

.control
set num_threads=1

* save the gates, fire, en and the latched en of every copy
save v(fire00) v(en00) v(xd00.enl) v(sn00) v(sp00) v(pn00) v(pp00) v(hn00) v(hp00)
save v(fire01) v(en01) v(xd01.enl) v(sn01) v(sp01) v(pn01) v(pp01) v(hn01) v(hp01)
save v(fire02) v(en02) v(xd02.enl) v(sn02) v(sp02) v(pn02) v(pp02) v(hn02) v(hp02)
save v(fire03) v(en03) v(xd03.enl) v(sn03) v(sp03) v(pn03) v(pp03) v(hn03) v(hp03)
save v(fire04) v(en04) v(xd04.enl) v(sn04) v(sp04) v(pn04) v(pp04) v(hn04) v(hp04)
save v(fire05) v(en05) v(xd05.enl) v(sn05) v(sp05) v(pn05) v(pp05) v(hn05) v(hp05)
save v(fire06) v(en06) v(xd06.enl) v(sn06) v(sp06) v(pn06) v(pp06) v(hn06) v(hp06)
save v(fire07) v(en07) v(xd07.enl) v(sn07) v(sp07) v(pn07) v(pp07) v(hn07) v(hp07)
save v(fire08) v(en08) v(xd08.enl) v(sn08) v(sp08) v(pn08) v(pp08) v(hn08) v(hp08)
save v(fire09) v(en09) v(xd09.enl) v(sn09) v(sp09) v(pn09) v(pp09) v(hn09) v(hp09)
save v(fire10) v(en10) v(xd10.enl) v(sn10) v(sp10) v(pn10) v(pp10) v(hn10) v(hp10)
save v(fire11) v(en11) v(xd11.enl) v(sn11) v(sp11) v(pn11) v(pp11) v(hn11) v(hp11)
save v(fire12) v(en12) v(xd12.enl) v(sn12) v(sp12) v(pn12) v(pp12) v(hn12) v(hp12)
save v(fire13) v(en13) v(xd13.enl) v(sn13) v(sp13) v(pn13) v(pp13) v(hn13) v(hp13)
save v(fire14) v(en14) v(xd14.enl) v(sn14) v(sp14) v(pn14) v(pp14) v(hn14) v(hp14)
save v(fire15) v(en15) v(xd15.enl) v(sn15) v(sp15) v(pn15) v(pp15) v(hn15) v(hp15)
save v(fire16) v(en16) v(xd16.enl) v(sn16) v(sp16) v(pn16) v(pp16) v(hn16) v(hp16)
save v(fire17) v(en17) v(xd17.enl) v(sn17) v(sp17) v(pn17) v(pp17) v(hn17) v(hp17)
save v(fire18) v(en18) v(xd18.enl) v(sn18) v(sp18) v(pn18) v(pp18) v(hn18) v(hp18)
save v(fire19) v(en19) v(xd19.enl) v(sn19) v(sp19) v(pn19) v(pp19) v(hn19) v(hp19)
save v(fire20) v(en20) v(xd20.enl) v(sn20) v(sp20) v(pn20) v(pp20) v(hn20) v(hp20)
save v(fire21) v(en21) v(xd21.enl) v(sn21) v(sp21) v(pn21) v(pp21) v(hn21) v(hp21)
save v(fire22) v(en22) v(xd22.enl) v(sn22) v(sp22) v(pn22) v(pp22) v(hn22) v(hp22)
save v(fire23) v(en23) v(xd23.enl) v(sn23) v(sp23) v(pn23) v(pp23) v(hn23) v(hp23)
save v(fire24) v(en24) v(xd24.enl) v(sn24) v(sp24) v(pn24) v(pp24) v(hn24) v(hp24)
save v(fire25) v(en25) v(xd25.enl) v(sn25) v(sp25) v(pn25) v(pp25) v(hn25) v(hp25)
save v(fire26) v(en26) v(xd26.enl) v(sn26) v(sp26) v(pn26) v(pp26) v(hn26) v(hp26)
save v(fire27) v(en27) v(xd27.enl) v(sn27) v(sp27) v(pn27) v(pp27) v(hn27) v(hp27)
save v(fire28) v(en28) v(xd28.enl) v(sn28) v(sp28) v(pn28) v(pp28) v(hn28) v(hp28)
save v(fire29) v(en29) v(xd29.enl) v(sn29) v(sp29) v(pn29) v(pp29) v(hn29) v(hp29)
save v(fire30) v(en30) v(xd30.enl) v(sn30) v(sp30) v(pn30) v(pp30) v(hn30) v(hp30)
save v(fire31) v(en31) v(xd31.enl) v(sn31) v(sp31) v(pn31) v(pp31) v(hn31) v(hp31)
save v(fire32) v(en32) v(xd32.enl) v(sn32) v(sp32) v(pn32) v(pp32) v(hn32) v(hp32)
save v(fire33) v(en33) v(xd33.enl) v(sn33) v(sp33) v(pn33) v(pp33) v(hn33) v(hp33)
save v(fire34) v(en34) v(xd34.enl) v(sn34) v(sp34) v(pn34) v(pp34) v(hn34) v(hp34)
save v(fire35) v(en35) v(xd35.enl) v(sn35) v(sp35) v(pn35) v(pp35) v(hn35) v(hp35)
save v(fire36) v(en36) v(xd36.enl) v(sn36) v(sp36) v(pn36) v(pp36) v(hn36) v(hp36)
save v(fire37) v(en37) v(xd37.enl) v(sn37) v(sp37) v(pn37) v(pp37) v(hn37) v(hp37)
save v(fire38) v(en38) v(xd38.enl) v(sn38) v(sp38) v(pn38) v(pp38) v(hn38) v(hp38)
save v(fire39) v(en39) v(xd39.enl) v(sn39) v(sp39) v(pn39) v(pp39) v(hn39) v(hp39)
save v(fire40) v(en40) v(xd40.enl) v(sn40) v(sp40) v(pn40) v(pp40) v(hn40) v(hp40)
save v(fire41) v(en41) v(xd41.enl) v(sn41) v(sp41) v(pn41) v(pp41) v(hn41) v(hp41)
save v(fire42) v(en42) v(xd42.enl) v(sn42) v(sp42) v(pn42) v(pp42) v(hn42) v(hp42)
save v(fire43) v(en43) v(xd43.enl) v(sn43) v(sp43) v(pn43) v(pp43) v(hn43) v(hp43)
save v(fire44) v(en44) v(xd44.enl) v(sn44) v(sp44) v(pn44) v(pp44) v(hn44) v(hp44)
save v(fire45) v(en45) v(xd45.enl) v(sn45) v(sp45) v(pn45) v(pp45) v(hn45) v(hp45)
save v(fire46) v(en46) v(xd46.enl) v(sn46) v(sp46) v(pn46) v(pp46) v(hn46) v(hp46)
save v(fire47) v(en47) v(xd47.enl) v(sn47) v(sp47) v(pn47) v(pp47) v(hn47) v(hp47)
save v(fire48) v(en48) v(xd48.enl) v(sn48) v(sp48) v(pn48) v(pp48) v(hn48) v(hp48)
save v(fire49) v(en49) v(xd49.enl) v(sn49) v(sp49) v(pn49) v(pp49) v(hn49) v(hp49)
save v(fire50) v(en50) v(xd50.enl) v(sn50) v(sp50) v(pn50) v(pp50) v(hn50) v(hp50)
save v(fire51) v(en51) v(xd51.enl) v(sn51) v(sp51) v(pn51) v(pp51) v(hn51) v(hp51)
save v(fire52) v(en52) v(xd52.enl) v(sn52) v(sp52) v(pn52) v(pp52) v(hn52) v(hp52)
save v(fire53) v(en53) v(xd53.enl) v(sn53) v(sp53) v(pn53) v(pp53) v(hn53) v(hp53)
save v(fire54) v(en54) v(xd54.enl) v(sn54) v(sp54) v(pn54) v(pp54) v(hn54) v(hp54)
save v(fire55) v(en55) v(xd55.enl) v(sn55) v(sp55) v(pn55) v(pp55) v(hn55) v(hp55)
save v(fire56) v(en56) v(xd56.enl) v(sn56) v(sp56) v(pn56) v(pp56) v(hn56) v(hp56)
save v(fire57) v(en57) v(xd57.enl) v(sn57) v(sp57) v(pn57) v(pp57) v(hn57) v(hp57)
save v(fire58) v(en58) v(xd58.enl) v(sn58) v(sp58) v(pn58) v(pp58) v(hn58) v(hp58)
save v(fire59) v(en59) v(xd59.enl) v(sn59) v(sp59) v(pn59) v(pp59) v(hn59) v(hp59)
save v(fire60) v(en60) v(xd60.enl) v(sn60) v(sp60) v(pn60) v(pp60) v(hn60) v(hp60)
save v(fire61) v(en61) v(xd61.enl) v(sn61) v(sp61) v(pn61) v(pp61) v(hn61) v(hp61)
save v(fire62) v(en62) v(xd62.enl) v(sn62) v(sp62) v(pn62) v(pp62) v(hn62) v(hp62)
save v(fire63) v(en63) v(xd63.enl) v(sn63) v(sp63) v(pn63) v(pp63) v(hn63) v(hp63)
save v(fire64) v(en64) v(xd64.enl) v(sn64) v(sp64) v(pn64) v(pp64) v(hn64) v(hp64)

* run two pulses ahead of the write and one after it
* The step limit is 25 ps rather than the 5 ps print step, so that 65 copies
* finish in time. The error control still takes the edges in small steps.
tran 5p $&t_stop $&t_save 25p

* write each copy on the print grid
linearize
set wr_singlescale
set wr_vecnames
wrdata en_latch_00.txt fire00 en00 xd00.enl sn00 sp00 pn00 pp00 hn00 hp00
wrdata en_latch_01.txt fire01 en01 xd01.enl sn01 sp01 pn01 pp01 hn01 hp01
wrdata en_latch_02.txt fire02 en02 xd02.enl sn02 sp02 pn02 pp02 hn02 hp02
wrdata en_latch_03.txt fire03 en03 xd03.enl sn03 sp03 pn03 pp03 hn03 hp03
wrdata en_latch_04.txt fire04 en04 xd04.enl sn04 sp04 pn04 pp04 hn04 hp04
wrdata en_latch_05.txt fire05 en05 xd05.enl sn05 sp05 pn05 pp05 hn05 hp05
wrdata en_latch_06.txt fire06 en06 xd06.enl sn06 sp06 pn06 pp06 hn06 hp06
wrdata en_latch_07.txt fire07 en07 xd07.enl sn07 sp07 pn07 pp07 hn07 hp07
wrdata en_latch_08.txt fire08 en08 xd08.enl sn08 sp08 pn08 pp08 hn08 hp08
wrdata en_latch_09.txt fire09 en09 xd09.enl sn09 sp09 pn09 pp09 hn09 hp09
wrdata en_latch_10.txt fire10 en10 xd10.enl sn10 sp10 pn10 pp10 hn10 hp10
wrdata en_latch_11.txt fire11 en11 xd11.enl sn11 sp11 pn11 pp11 hn11 hp11
wrdata en_latch_12.txt fire12 en12 xd12.enl sn12 sp12 pn12 pp12 hn12 hp12
wrdata en_latch_13.txt fire13 en13 xd13.enl sn13 sp13 pn13 pp13 hn13 hp13
wrdata en_latch_14.txt fire14 en14 xd14.enl sn14 sp14 pn14 pp14 hn14 hp14
wrdata en_latch_15.txt fire15 en15 xd15.enl sn15 sp15 pn15 pp15 hn15 hp15
wrdata en_latch_16.txt fire16 en16 xd16.enl sn16 sp16 pn16 pp16 hn16 hp16
wrdata en_latch_17.txt fire17 en17 xd17.enl sn17 sp17 pn17 pp17 hn17 hp17
wrdata en_latch_18.txt fire18 en18 xd18.enl sn18 sp18 pn18 pp18 hn18 hp18
wrdata en_latch_19.txt fire19 en19 xd19.enl sn19 sp19 pn19 pp19 hn19 hp19
wrdata en_latch_20.txt fire20 en20 xd20.enl sn20 sp20 pn20 pp20 hn20 hp20
wrdata en_latch_21.txt fire21 en21 xd21.enl sn21 sp21 pn21 pp21 hn21 hp21
wrdata en_latch_22.txt fire22 en22 xd22.enl sn22 sp22 pn22 pp22 hn22 hp22
wrdata en_latch_23.txt fire23 en23 xd23.enl sn23 sp23 pn23 pp23 hn23 hp23
wrdata en_latch_24.txt fire24 en24 xd24.enl sn24 sp24 pn24 pp24 hn24 hp24
wrdata en_latch_25.txt fire25 en25 xd25.enl sn25 sp25 pn25 pp25 hn25 hp25
wrdata en_latch_26.txt fire26 en26 xd26.enl sn26 sp26 pn26 pp26 hn26 hp26
wrdata en_latch_27.txt fire27 en27 xd27.enl sn27 sp27 pn27 pp27 hn27 hp27
wrdata en_latch_28.txt fire28 en28 xd28.enl sn28 sp28 pn28 pp28 hn28 hp28
wrdata en_latch_29.txt fire29 en29 xd29.enl sn29 sp29 pn29 pp29 hn29 hp29
wrdata en_latch_30.txt fire30 en30 xd30.enl sn30 sp30 pn30 pp30 hn30 hp30
wrdata en_latch_31.txt fire31 en31 xd31.enl sn31 sp31 pn31 pp31 hn31 hp31
wrdata en_latch_32.txt fire32 en32 xd32.enl sn32 sp32 pn32 pp32 hn32 hp32
wrdata en_latch_33.txt fire33 en33 xd33.enl sn33 sp33 pn33 pp33 hn33 hp33
wrdata en_latch_34.txt fire34 en34 xd34.enl sn34 sp34 pn34 pp34 hn34 hp34
wrdata en_latch_35.txt fire35 en35 xd35.enl sn35 sp35 pn35 pp35 hn35 hp35
wrdata en_latch_36.txt fire36 en36 xd36.enl sn36 sp36 pn36 pp36 hn36 hp36
wrdata en_latch_37.txt fire37 en37 xd37.enl sn37 sp37 pn37 pp37 hn37 hp37
wrdata en_latch_38.txt fire38 en38 xd38.enl sn38 sp38 pn38 pp38 hn38 hp38
wrdata en_latch_39.txt fire39 en39 xd39.enl sn39 sp39 pn39 pp39 hn39 hp39
wrdata en_latch_40.txt fire40 en40 xd40.enl sn40 sp40 pn40 pp40 hn40 hp40
wrdata en_latch_41.txt fire41 en41 xd41.enl sn41 sp41 pn41 pp41 hn41 hp41
wrdata en_latch_42.txt fire42 en42 xd42.enl sn42 sp42 pn42 pp42 hn42 hp42
wrdata en_latch_43.txt fire43 en43 xd43.enl sn43 sp43 pn43 pp43 hn43 hp43
wrdata en_latch_44.txt fire44 en44 xd44.enl sn44 sp44 pn44 pp44 hn44 hp44
wrdata en_latch_45.txt fire45 en45 xd45.enl sn45 sp45 pn45 pp45 hn45 hp45
wrdata en_latch_46.txt fire46 en46 xd46.enl sn46 sp46 pn46 pp46 hn46 hp46
wrdata en_latch_47.txt fire47 en47 xd47.enl sn47 sp47 pn47 pp47 hn47 hp47
wrdata en_latch_48.txt fire48 en48 xd48.enl sn48 sp48 pn48 pp48 hn48 hp48
wrdata en_latch_49.txt fire49 en49 xd49.enl sn49 sp49 pn49 pp49 hn49 hp49
wrdata en_latch_50.txt fire50 en50 xd50.enl sn50 sp50 pn50 pp50 hn50 hp50
wrdata en_latch_51.txt fire51 en51 xd51.enl sn51 sp51 pn51 pp51 hn51 hp51
wrdata en_latch_52.txt fire52 en52 xd52.enl sn52 sp52 pn52 pp52 hn52 hp52
wrdata en_latch_53.txt fire53 en53 xd53.enl sn53 sp53 pn53 pp53 hn53 hp53
wrdata en_latch_54.txt fire54 en54 xd54.enl sn54 sp54 pn54 pp54 hn54 hp54
wrdata en_latch_55.txt fire55 en55 xd55.enl sn55 sp55 pn55 pp55 hn55 hp55
wrdata en_latch_56.txt fire56 en56 xd56.enl sn56 sp56 pn56 pp56 hn56 hp56
wrdata en_latch_57.txt fire57 en57 xd57.enl sn57 sp57 pn57 pp57 hn57 hp57
wrdata en_latch_58.txt fire58 en58 xd58.enl sn58 sp58 pn58 pp58 hn58 hp58
wrdata en_latch_59.txt fire59 en59 xd59.enl sn59 sp59 pn59 pp59 hn59 hp59
wrdata en_latch_60.txt fire60 en60 xd60.enl sn60 sp60 pn60 pp60 hn60 hp60
wrdata en_latch_61.txt fire61 en61 xd61.enl sn61 sp61 pn61 pp61 hn61 hp61
wrdata en_latch_62.txt fire62 en62 xd62.enl sn62 sp62 pn62 pp62 hn62 hp62
wrdata en_latch_63.txt fire63 en63 xd63.enl sn63 sp63 pn63 pp63 hn63 hp63
wrdata en_latch_64.txt fire64 en64 xd64.enl sn64 sp64 pn64 pp64 hn64 hp64

* event times for the measurement
echo "supply $&vddv" > en_latch.marks
echo "first $&t_first" >> en_latch.marks
echo "write $&t_write" >> en_latch.marks
echo "period $&period" >> en_latch.marks
echo "width $&width" >> en_latch.marks
echo "en_rise $&en_rise" >> en_latch.marks
echo "copies 65" >> en_latch.marks
.endc
.end
