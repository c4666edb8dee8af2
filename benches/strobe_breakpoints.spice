* Strobe breakpoints of the tester decks, one read slot repeated from delay
* Breakpoints every 50 ps over the first 4 ns of each strobe bound the time step while
* the latch regenerates. With the 1 us maximum step alone the steps there grow to about
* 200 ps, and near balance the decision then follows the step history rather than the
* input, by up to 10 mV at ss_cold.
.subckt strobe_breakpoints node delay=0 slot=22.5u
vstep_limit node 0 PWL(0 0 2.08000u 0 2.08005u 1 2.08010u 0 2.08015u 1
+ 2.08020u 0 2.08025u 1 2.08030u 0 2.08035u 1 2.08040u 0 2.08045u 1 2.08050u 0
+ 2.08055u 1 2.08060u 0 2.08065u 1 2.08070u 0 2.08075u 1 2.08080u 0 2.08085u 1
+ 2.08090u 0 2.08095u 1 2.08100u 0 2.08105u 1 2.08110u 0 2.08115u 1 2.08120u 0
+ 2.08125u 1 2.08130u 0 2.08135u 1 2.08140u 0 2.08145u 1 2.08150u 0 2.08155u 1
+ 2.08160u 0 2.08165u 1 2.08170u 0 2.08175u 1 2.08180u 0 2.08185u 1 2.08190u 0
+ 2.08195u 1 2.08200u 0 2.08205u 1 2.08210u 0 2.08215u 1 2.08220u 0 2.08225u 1
+ 2.08230u 0 2.08235u 1 2.08240u 0 2.08245u 1 2.08250u 0 2.08255u 1 2.08260u 0
+ 2.08265u 1 2.08270u 0 2.08275u 1 2.08280u 0 2.08285u 1 2.08290u 0 2.08295u 1
+ 2.08300u 0 2.08305u 1 2.08310u 0 2.08315u 1 2.08320u 0 2.08325u 1 2.08330u 0
+ 2.08335u 1 2.08340u 0 2.08345u 1 2.08350u 0 2.08355u 1 2.08360u 0 2.08365u 1
+ 2.08370u 0 2.08375u 1 2.08380u 0 2.08385u 1 2.08390u 0 2.08395u 1 2.08400u 0
+ 2.20000u 0 2.20005u 1 2.20010u 0 2.20015u 1 2.20020u 0 2.20025u 1 2.20030u 0
+ 2.20035u 1 2.20040u 0 2.20045u 1 2.20050u 0 2.20055u 1 2.20060u 0 2.20065u 1
+ 2.20070u 0 2.20075u 1 2.20080u 0 2.20085u 1 2.20090u 0 2.20095u 1 2.20100u 0
+ 2.20105u 1 2.20110u 0 2.20115u 1 2.20120u 0 2.20125u 1 2.20130u 0 2.20135u 1
+ 2.20140u 0 2.20145u 1 2.20150u 0 2.20155u 1 2.20160u 0 2.20165u 1 2.20170u 0
+ 2.20175u 1 2.20180u 0 2.20185u 1 2.20190u 0 2.20195u 1 2.20200u 0 2.20205u 1
+ 2.20210u 0 2.20215u 1 2.20220u 0 2.20225u 1 2.20230u 0 2.20235u 1 2.20240u 0
+ 2.20245u 1 2.20250u 0 2.20255u 1 2.20260u 0 2.20265u 1 2.20270u 0 2.20275u 1
+ 2.20280u 0 2.20285u 1 2.20290u 0 2.20295u 1 2.20300u 0 2.20305u 1 2.20310u 0
+ 2.20315u 1 2.20320u 0 2.20325u 1 2.20330u 0 2.20335u 1 2.20340u 0 2.20345u 1
+ 2.20350u 0 2.20355u 1 2.20360u 0 2.20365u 1 2.20370u 0 2.20375u 1 2.20380u 0
+ 2.20385u 1 2.20390u 0 2.20395u 1 2.20400u 0 2.32000u 0 2.32005u 1 2.32010u 0
+ 2.32015u 1 2.32020u 0 2.32025u 1 2.32030u 0 2.32035u 1 2.32040u 0 2.32045u 1
+ 2.32050u 0 2.32055u 1 2.32060u 0 2.32065u 1 2.32070u 0 2.32075u 1 2.32080u 0
+ 2.32085u 1 2.32090u 0 2.32095u 1 2.32100u 0 2.32105u 1 2.32110u 0 2.32115u 1
+ 2.32120u 0 2.32125u 1 2.32130u 0 2.32135u 1 2.32140u 0 2.32145u 1 2.32150u 0
+ 2.32155u 1 2.32160u 0 2.32165u 1 2.32170u 0 2.32175u 1 2.32180u 0 2.32185u 1
+ 2.32190u 0 2.32195u 1 2.32200u 0 2.32205u 1 2.32210u 0 2.32215u 1 2.32220u 0
+ 2.32225u 1 2.32230u 0 2.32235u 1 2.32240u 0 2.32245u 1 2.32250u 0 2.32255u 1
+ 2.32260u 0 2.32265u 1 2.32270u 0 2.32275u 1 2.32280u 0 2.32285u 1 2.32290u 0
+ 2.32295u 1 2.32300u 0 2.32305u 1 2.32310u 0 2.32315u 1 2.32320u 0 2.32325u 1
+ 2.32330u 0 2.32335u 1 2.32340u 0 2.32345u 1 2.32350u 0 2.32355u 1 2.32360u 0
+ 2.32365u 1 2.32370u 0 2.32375u 1 2.32380u 0 2.32385u 1 2.32390u 0 2.32395u 1
+ 2.32400u 0 2.44000u 0 2.44005u 1 2.44010u 0 2.44015u 1 2.44020u 0 2.44025u 1
+ 2.44030u 0 2.44035u 1 2.44040u 0 2.44045u 1 2.44050u 0 2.44055u 1 2.44060u 0
+ 2.44065u 1 2.44070u 0 2.44075u 1 2.44080u 0 2.44085u 1 2.44090u 0 2.44095u 1
+ 2.44100u 0 2.44105u 1 2.44110u 0 2.44115u 1 2.44120u 0 2.44125u 1 2.44130u 0
+ 2.44135u 1 2.44140u 0 2.44145u 1 2.44150u 0 2.44155u 1 2.44160u 0 2.44165u 1
+ 2.44170u 0 2.44175u 1 2.44180u 0 2.44185u 1 2.44190u 0 2.44195u 1 2.44200u 0
+ 2.44205u 1 2.44210u 0 2.44215u 1 2.44220u 0 2.44225u 1 2.44230u 0 2.44235u 1
+ 2.44240u 0 2.44245u 1 2.44250u 0 2.44255u 1 2.44260u 0 2.44265u 1 2.44270u 0
+ 2.44275u 1 2.44280u 0 2.44285u 1 2.44290u 0 2.44295u 1 2.44300u 0 2.44305u 1
+ 2.44310u 0 2.44315u 1 2.44320u 0 2.44325u 1 2.44330u 0 2.44335u 1 2.44340u 0
+ 2.44345u 1 2.44350u 0 2.44355u 1 2.44360u 0 2.44365u 1 2.44370u 0 2.44375u 1
+ 2.44380u 0 2.44385u 1 2.44390u 0 2.44395u 1 2.44400u 0 {slot} 0) r=0 td={delay}
.ends
