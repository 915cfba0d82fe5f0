* ==============================================================================
* row_decoder.sp  -  footed dynamic NOR 4:16 row decoder with replica
* ==============================================================================
* The rows form two banks by address bit 3, each with its own foot and its
* own replica. Only the bank of the address is precharged. A row of the other
* bank has its bit-3 pull-down on, so it stays low from one evaluation to the
* next and only 7 rows discharge in a cycle. A row left high when the bank
* changes falls in the next evaluation like any unselected row.
*
* The feet are separate because a shared virtual ground carried the charge of
* the precharging bank through the pull-downs into the idle rows, whose
* keepers then pulled them high. Within a bank the virtual ground still rises
* by the same amount under every row and its replica, so the replica tracks
* the rows.

.subckt row_decoder ra3 ra3_n ra2 ra2_n ra1 ra1_n ra0 ra0_n pre_n wle
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13
+ dec14 dec15 done vdd vss

* ------------------------------------------------------------------------------
* Foot: pre_n AND delayed pre_n
* ------------------------------------------------------------------------------
* The delay lets the precharge PMOS turn off before the foot turns on. A
* falling pre_n reaches the foot through the NAND alone.
XMDP1   pre_d1  pre_n    vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  $ rise of pre_d1 is not timed
XMDN1   pre_d1  pre_n    vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  $ small load on pre_n
XMDP2   pre_d2  pre_d1   vdd     vdd  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  $ drives the NAND at fanout 2
XMDN2   pre_d2  pre_d1   vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  $ fall of pre_d2 is not timed

XMFP1   foot_n  pre_n    vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ turns the foot off
XMFP2   foot_n  pre_d2   vdd     vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ same size as XMFP1
XMFN1   foot_n  pre_d2   fstack  vss  sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  $ delayed input arrives last, next to the output
XMFN2   fstack  pre_n    vss     vss  sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  $ stack of two

XMEP    foot_en foot_n   vdd     vdd  sg13_lv_pmos  w=3.45u  l=0.15u  ng=3  $ both foot gates, about 15 fF, long L for leakage
XMEN    foot_en foot_n   vss     vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ foot off at once when pre_n falls

XMFOOT0 foot0   foot_en  vss     vss  sg13_lv_nmos  w=3u     l=0.13u  ng=3  $ 12 pull-downs on at once in the addressed bank
XMFOOT1 foot1   foot_en  vss     vss  sg13_lv_nmos  w=3u     l=0.13u  ng=3  $ same
XCFOOT0 foot0   vss      cparasitic  c=4f                                     $ virtual ground along 9 rows
XCFOOT1 foot1   vss      cparasitic  c=4f                                     $ same

* ------------------------------------------------------------------------------
* Rows
* ------------------------------------------------------------------------------
* Precharge is a series stack, on only while pre_n and wle are both low and
* the row's bank is addressed. The pre_n device sits next to the row, so the
* stack's inner nodes never load the row during evaluation. Each pull-down is
* gated by the rail that does not match the row's bit. Rows 1 to 15 repeat
* the sizes of row 0.

* row 0 (0000)
XMW0     pch0    wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  $ restores the row well inside the restore half
XMB0     bank0   ra3      pch0    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  $ same; on in the addressed bank only
XMP0     dec0    pre_n    bank0   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  $ same
XMN0_3   dec0    ra3      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1  $ one pull-down outdrives the keeper 8 to 1 at ss_cold; narrow for row energy
XMN0_2   dec0    ra2      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1  $ same
XMN0_1   dec0    ra1      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1  $ same
XMN0_0   dec0    ra0      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1  $ same
XMI0P    keep0   dec0     vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  $ minimum; the low trip point holds the keeper on until dec0 is well down
XMI0N    keep0   dec0     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  $ same
XMK0     dec0    keep0    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1  $ still 800 times the leakage of four off pull-downs at ff_hot
XCW0     dec0    vss      cparasitic  c=2f                                     $ row wire across eight rails to the driver

* row 1 (0001)
XMW1     pch1    wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB1     bank1   ra3      pch1    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP1     dec1    pre_n    bank1   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN1_3   dec1    ra3      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN1_2   dec1    ra2      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN1_1   dec1    ra1      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN1_0   dec1    ra0_n    foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI1P    keep1   dec1     vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI1N    keep1   dec1     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK1     dec1    keep1    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW1     dec1    vss      cparasitic  c=2f

* row 2 (0010)
XMW2     pch2    wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB2     bank2   ra3      pch2    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP2     dec2    pre_n    bank2   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN2_3   dec2    ra3      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN2_2   dec2    ra2      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN2_1   dec2    ra1_n    foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN2_0   dec2    ra0      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI2P    keep2   dec2     vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI2N    keep2   dec2     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK2     dec2    keep2    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW2     dec2    vss      cparasitic  c=2f

* row 3 (0011)
XMW3     pch3    wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB3     bank3   ra3      pch3    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP3     dec3    pre_n    bank3   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN3_3   dec3    ra3      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN3_2   dec3    ra2      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN3_1   dec3    ra1_n    foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN3_0   dec3    ra0_n    foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI3P    keep3   dec3     vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI3N    keep3   dec3     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK3     dec3    keep3    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW3     dec3    vss      cparasitic  c=2f

* row 4 (0100)
XMW4     pch4    wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB4     bank4   ra3      pch4    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP4     dec4    pre_n    bank4   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN4_3   dec4    ra3      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN4_2   dec4    ra2_n    foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN4_1   dec4    ra1      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN4_0   dec4    ra0      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI4P    keep4   dec4     vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI4N    keep4   dec4     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK4     dec4    keep4    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW4     dec4    vss      cparasitic  c=2f

* row 5 (0101)
XMW5     pch5    wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB5     bank5   ra3      pch5    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP5     dec5    pre_n    bank5   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN5_3   dec5    ra3      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN5_2   dec5    ra2_n    foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN5_1   dec5    ra1      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN5_0   dec5    ra0_n    foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI5P    keep5   dec5     vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI5N    keep5   dec5     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK5     dec5    keep5    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW5     dec5    vss      cparasitic  c=2f

* row 6 (0110)
XMW6     pch6    wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB6     bank6   ra3      pch6    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP6     dec6    pre_n    bank6   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN6_3   dec6    ra3      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN6_2   dec6    ra2_n    foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN6_1   dec6    ra1_n    foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN6_0   dec6    ra0      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI6P    keep6   dec6     vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI6N    keep6   dec6     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK6     dec6    keep6    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW6     dec6    vss      cparasitic  c=2f

* row 7 (0111)
XMW7     pch7    wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB7     bank7   ra3      pch7    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP7     dec7    pre_n    bank7   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN7_3   dec7    ra3      foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN7_2   dec7    ra2_n    foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN7_1   dec7    ra1_n    foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN7_0   dec7    ra0_n    foot0    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI7P    keep7   dec7     vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI7N    keep7   dec7     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK7     dec7    keep7    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW7     dec7    vss      cparasitic  c=2f

* row 8 (1000)
XMW8     pch8    wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB8     bank8   ra3_n    pch8    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP8     dec8    pre_n    bank8   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN8_3   dec8    ra3_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN8_2   dec8    ra2      foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN8_1   dec8    ra1      foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN8_0   dec8    ra0      foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI8P    keep8   dec8     vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI8N    keep8   dec8     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK8     dec8    keep8    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW8     dec8    vss      cparasitic  c=2f

* row 9 (1001)
XMW9     pch9    wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB9     bank9   ra3_n    pch9    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP9     dec9    pre_n    bank9   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN9_3   dec9    ra3_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN9_2   dec9    ra2      foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN9_1   dec9    ra1      foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN9_0   dec9    ra0_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI9P    keep9   dec9     vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI9N    keep9   dec9     vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK9     dec9    keep9    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW9     dec9    vss      cparasitic  c=2f

* row 10 (1010)
XMW10    pch10   wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB10    bank10  ra3_n    pch10   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP10    dec10   pre_n    bank10  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN10_3  dec10   ra3_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN10_2  dec10   ra2      foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN10_1  dec10   ra1_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN10_0  dec10   ra0      foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI10P   keep10  dec10    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI10N   keep10  dec10    vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK10    dec10   keep10   vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW10    dec10   vss      cparasitic  c=2f

* row 11 (1011)
XMW11    pch11   wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB11    bank11  ra3_n    pch11   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP11    dec11   pre_n    bank11  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN11_3  dec11   ra3_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN11_2  dec11   ra2      foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN11_1  dec11   ra1_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN11_0  dec11   ra0_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI11P   keep11  dec11    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI11N   keep11  dec11    vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK11    dec11   keep11   vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW11    dec11   vss      cparasitic  c=2f

* row 12 (1100)
XMW12    pch12   wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB12    bank12  ra3_n    pch12   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP12    dec12   pre_n    bank12  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN12_3  dec12   ra3_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN12_2  dec12   ra2_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN12_1  dec12   ra1      foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN12_0  dec12   ra0      foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI12P   keep12  dec12    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI12N   keep12  dec12    vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK12    dec12   keep12   vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW12    dec12   vss      cparasitic  c=2f

* row 13 (1101)
XMW13    pch13   wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB13    bank13  ra3_n    pch13   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP13    dec13   pre_n    bank13  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN13_3  dec13   ra3_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN13_2  dec13   ra2_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN13_1  dec13   ra1      foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN13_0  dec13   ra0_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI13P   keep13  dec13    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI13N   keep13  dec13    vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK13    dec13   keep13   vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW13    dec13   vss      cparasitic  c=2f

* row 14 (1110)
XMW14    pch14   wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB14    bank14  ra3_n    pch14   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP14    dec14   pre_n    bank14  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN14_3  dec14   ra3_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN14_2  dec14   ra2_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN14_1  dec14   ra1_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN14_0  dec14   ra0      foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI14P   keep14  dec14    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI14N   keep14  dec14    vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK14    dec14   keep14   vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW14    dec14   vss      cparasitic  c=2f

* row 15 (1111)
XMW15    pch15   wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMB15    bank15  ra3_n    pch15   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMP15    dec15   pre_n    bank15  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMN15_3  dec15   ra3_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN15_2  dec15   ra2_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN15_1  dec15   ra1_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMN15_0  dec15   ra0_n    foot1    vss  sg13_lv_nmos  w=0.35u   l=0.13u  ng=1
XMI15P   keep15  dec15    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMI15N   keep15  dec15    vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMK15    dec15   keep15   vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCW15    dec15   vss      cparasitic  c=2f

* ------------------------------------------------------------------------------
* Replica rows, one a bank
* ------------------------------------------------------------------------------
* One pull-down on and three off, as an unselected row one bit away from the
* address, with a copy of the driver's input load. Its pull-down is narrower
* than a row's and it also carries the NOR to done, so it falls after every
* row of its bank. The replica of the other bank is precharged only with its
* bank, as its rows are, so it rests low or falls on a quiet foot.
XMWR0    pchr0   wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  $ as a row
XMBR0    bankr0  ra3      pchr0   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  $ as a row
XMPR0    replica0 pre_n    bankr0  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  $ as a row
XMNR0_3  replica0 vdd      foot0   vss  sg13_lv_nmos  w=0.25u  l=0.13u  ng=1  $ the mismatching bit at 0.7 of a row's width
XMNR0_2  replica0 vss      foot0   vss  sg13_lv_nmos  w=0.35u  l=0.13u  ng=1  $ drain load of a matching bit
XMNR0_1  replica0 vss      foot0   vss  sg13_lv_nmos  w=0.35u  l=0.13u  ng=1  $ same
XMNR0_0  replica0 vss      foot0   vss  sg13_lv_nmos  w=0.35u  l=0.13u  ng=1  $ same
XMIR0P   keepr0  replica0 vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  $ as a row
XMIR0N   keepr0  replica0 vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  $ as a row
XMKR0    replica0 keepr0   vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1  $ as a row
XCWR0    replica0 vss      cparasitic  c=2f                                     $ as a row
XMLR0P   vdd     replica0 vdd     vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  $ gate of the driver's dec PMOS
XMLR0N   vss     replica0 vss     vss  sg13_lv_nmos  w=0.7u   l=0.13u  ng=1  $ gate of the driver's dec NMOS

XMWR1    pchr1   wle      vdd     vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMBR1    bankr1  ra3_n    pchr1   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMPR1    replica1 pre_n    bankr1  vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1
XMNR1_3  replica1 vdd      foot1   vss  sg13_lv_nmos  w=0.25u  l=0.13u  ng=1
XMNR1_2  replica1 vss      foot1   vss  sg13_lv_nmos  w=0.35u  l=0.13u  ng=1
XMNR1_1  replica1 vss      foot1   vss  sg13_lv_nmos  w=0.35u  l=0.13u  ng=1
XMNR1_0  replica1 vss      foot1   vss  sg13_lv_nmos  w=0.35u  l=0.13u  ng=1
XMIR1P   keepr1  replica1 vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XMIR1N   keepr1  replica1 vss     vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
XMKR1    replica1 keepr1   vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.5u   ng=1
XCWR1    replica1 vss      cparasitic  c=2f
XMLR1P   vdd     replica1 vdd     vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
XMLR1N   vss     replica1 vss     vss  sg13_lv_nmos  w=0.7u   l=0.13u  ng=1

* ------------------------------------------------------------------------------
* done = NOR(replica0, replica1), buffered
* ------------------------------------------------------------------------------
* done waits for both replicas. The one of the addressed bank falls last.
XMR1P0   rep_p    replica0 vdd     vdd  sg13_lv_pmos  w=0.9u   l=0.13u  ng=1  $ series pair, threshold below half the rail
XMR1P1   rep_n    replica1 rep_p   vdd  sg13_lv_pmos  w=0.9u   l=0.13u  ng=1  $ same
XMR1N0   rep_n    replica0 vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  $ same
XMR1N1   rep_n    replica1 vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  $ same
XMR2P    rep      rep_n    vdd     vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1  $ rise of rep is not timed
XMR2N    rep      rep_n    vss     vss  sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  $ taper to the done driver
XMR3P    done     rep      vdd     vdd  sg13_lv_pmos  w=1.6u   l=0.15u  ng=2  $ wle and wr_en gates and wire, about 10 fF, long L for leakage
XMR3N    done     rep      vss     vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  $ fall of done is not timed

.ends row_decoder
