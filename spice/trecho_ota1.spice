* trecho_ota1: telescopic first stage
.subckt trecho_ota1 sp sn o1p o1n vbtp vbcp vbcn vcmc1 vdd vss
* tail: 700 uA, 84 fingers of 4 um as the bias diode's (6 at 50 uA: low Vdsat), L = 0.3 um, as four
* instances so that the kit's per-instance length draw averages (it sets the common-mode current)
XMT1A ts vbtp vdd vdd sg13_lv_pmos w=84u l=0.3u ng=21
XMT1B ts vbtp vdd vdd sg13_lv_pmos w=84u l=0.3u ng=21
XMT1C ts vbtp vdd vdd sg13_lv_pmos w=84u l=0.3u ng=21
XMT1D ts vbtp vdd vdd sg13_lv_pmos w=84u l=0.3u ng=21
* input pair: 16 separate instances a side of 6.5u/0.13u (104 um), so that the kit's per-instance
* length and width draws average down (offset); bulk at the common source (no body effect, lower Vsg)
XMP1A00 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A01 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A02 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A03 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A04 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A05 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A06 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A07 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A08 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A09 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A10 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A11 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A12 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A13 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A14 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1A15 dpn sp ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B00 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B01 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B02 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B03 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B04 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B05 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B06 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B07 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B08 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B09 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B10 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B11 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B12 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B13 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B14 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
XMP1B15 dpp sn ts ts sg13_lv_pmos w=6.5u l=0.13u
* PMOS cascodes: bulk at source (lower Vsg, so that the pair keeps its Vsd at slow corners), as
* the bias diode XMPR2 that sets their gate
XMPC1 o1n vbcp dpn dpn sg13_lv_pmos w=240u l=0.2u ng=40
XMPC2 o1p vbcp dpp dpp sg13_lv_pmos w=240u l=0.2u ng=40
* NMOS cascodes: 12 fingers of 5 um, 5.8 uA/um (low Vdsat)
XMNC1 o1n vbcn dln vss sg13_lv_nmos w=60u l=0.13u ng=12
XMNC2 o1p vbcn dlp vss sg13_lv_nmos w=60u l=0.13u ng=12
* NMOS loads, L = 0.5 um, about 2 uA/um (low Vdsat): a fixed part of 34 fingers of 4 um on vbnl,
* which follows the tail through the replica below (263 uA at typ, 7 % under the replica's density:
* the loads see 0.21 V of Vds, the replica's load 0.23 V, so 34 fingers and not 32 put o1 at vcm1),
* and a part of 10 fingers steered by cmfb1 (83 uA at balance, against cmfb1's diode of 12 at
* 100 uA). The steered share sets the first-stage common-mode loop's DC gain and range.
XMNL1 dln vbnl vss vss sg13_lv_nmos w=136u l=0.5u ng=34
XMNL2 dlp vbnl vss vss sg13_lv_nmos w=136u l=0.5u ng=34
XMNL3 dln vcmc1 vss vss sg13_lv_nmos w=40u l=0.5u ng=10
XMNL4 dlp vcmc1 vss vss sg13_lv_nmos w=40u l=0.5u ng=10
* Replica of one side's stack for vbnl, the fixed loads' gate. Its pair sits on the summing nodes
* themselves, not on vcmi: in hold the sums float and follow the output common mode through Cs, and
* a higher sum takes Vsd from the tail. The replica's tail loses the same share, so the fixed loads
* follow the tail and the first-stage common mode does not run away with the sums.
* 167 uA: twenty of the tail's 4 um fingers, whose mismatch sets the first stage's common-mode
* current (five fingers left o1 8 mV rms off vcm1), as four instances as the tail is
XMTRA tr vbtp vdd vdd sg13_lv_pmos w=20u l=0.3u ng=5
XMTRB tr vbtp vdd vdd sg13_lv_pmos w=20u l=0.3u ng=5
XMTRC tr vbtp vdd vdd sg13_lv_pmos w=20u l=0.3u ng=5
XMTRD tr vbtp vdd vdd sg13_lv_pmos w=20u l=0.3u ng=5
XMPRP1 dr sp tr tr sg13_lv_pmos w=6.5u l=0.13u              ; two pair instances a summing node (16 fF),
XMPRP2 dr sp tr tr sg13_lv_pmos w=6.5u l=0.13u              ; at twice the pair's density: Vsg 25 mV
XMPRN1 dr sn tr tr sg13_lv_pmos w=6.5u l=0.13u              ; higher leaves the replica's tail 0.5 %
XMPRN2 dr sn tr tr sg13_lv_pmos w=6.5u l=0.13u              ; short; differential cancels at dr
XMPCR vbnl vbcp dr dr sg13_lv_pmos w=120u l=0.2u ng=20     ; PMOS cascode replica, the pair's Vsd
XMNCR vbnl vbcn kr vss sg13_lv_nmos w=80u l=0.13u ng=16     ; NMOS cascode replica at 0.36 of the cascode's density: its drain is a diode's Vgs, so it works in triode, least so when wide
* twenty of the loads' 4 um fingers at 2.1 uA/um, as four instances
XMNLRA kr vbnl vss vss sg13_lv_nmos w=20u l=0.5u ng=5
XMNLRB kr vbnl vss vss sg13_lv_nmos w=20u l=0.5u ng=5
XMNLRC kr vbnl vss vss sg13_lv_nmos w=20u l=0.5u ng=5
XMNLRD kr vbnl vss vss sg13_lv_nmos w=20u l=0.5u ng=5
.ends trecho_ota1
