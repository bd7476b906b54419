* demux_timing: the demultiplexer with ideal CML clock and PRBS7 even/odd data from power-up
* (uic: its operating point does not converge at ss), steady and with two quarter-period
* clock swaps; an embedded post-step ('*demuxpy' lines) gives word margin and bit errors.
* Largest step 2 ps: 5 ps aborted at ff ("Timestep too small" at the even converter).
*   python3 -m benches.spice benches/decks/design/demux_timing.sp --corner tt --dir RUNDIR --parents demux

Vdd vdd 0 {vdd}
* swap instants in ns (0: no swap); run 2 sets them with alter
Vts1 ts1 0 0
Vts2 ts2 0 0

* clock frames (0..1 logic level), delayed 0, 62.5, 125 ps
Vck0f ck0f 0 PULSE(0 1 0 20p 20p 105p 250p)
Vck1f ck1f 0 PULSE(0 1 62.5p 20p 20p 105p 250p)
Vck2f ck2f 0 PULSE(0 1 125p 20p 20p 105p 250p)
* data frames: PWL (frame 0) and the same PWL delayed 62.5 and 125 ps (td)
Vev0 ev0 0 PWL(0p 1 900p 1 920p 0 2400p 0 2420p 1 2650p 1
+ 2670p 0 3900p 0 3920p 1 4400p 1 4420p 0 5400p 0 5420p 1 5650p 1
+ 5670p 0 5900p 0 5920p 1 6150p 1 6170p 0 6900p 0 6920p 1 7900p 1
+ 7920p 0 8400p 0 8420p 1 8650p 1 8670p 0 9400p 0 9420p 1 9650p 1
+ 9670p 0 9900p 0 9920p 1 10400p 1 10420p 0 10900p 0 10920p 1 11650p 1
+ 11670p 0 11900p 0 11920p 1 12150p 1 12170p 0 12400p 0 12420p 1 12650p 1
+ 12670p 0 13150p 0 13170p 1 14400p 1 14420p 0 14650p 0 14670p 1 14900p 1
+ 14920p 0 15900p 0 15920p 1 16650p 1 16670p 0 17400p 0 17420p 1 17650p 1
+ 17670p 0 18150p 0 18170p 1 18400p 1 18420p 0 18900p 0 18920p 1 19400p 1
+ 19420p 0 19650p 0 19670p 1 20150p 1 20170p 0 20400p 0 20420p 1 20650p 1
+ 20670p 0 20900p 0 20920p 1 21400p 1 21420p 0 21650p 0 21670p 1 22650p 1
+ 22670p 0 22900p 0 22920p 1 23400p 1 23420p 0 24150p 0 24170p 1 24650p 1
+ 24670p 0 24900p 0 24920p 1 25150p 1 25170p 0 25650p 0 25670p 1 25900p 1
+ 25920p 0 26150p 0 26170p 1 26900p 1 26920p 0 27150p 0 27170p 1 27900p 1
+ 27920p 0 28400p 0 28420p 1 28900p 1 28920p 0 29400p 0 29420p 1 29650p 1
+ 29670p 0 29900p 0 29920p 1 30150p 1 30170p 0 30400p 0 30420p 1 30650p 1
+ 30670p 0 30900p 0 30920p 1 32650p 1 32670p 0 34150p 0 34170p 1 34400p 1
+ 34420p 0 35650p 0 35670p 1 36150p 1 36170p 0 37150p 0 37170p 1 37400p 1
+ 37420p 0 37650p 0 37670p 1 37900p 1 37920p 0 38650p 0 38670p 1 39650p 1
+ 39670p 0 40150p 0 40170p 1 40400p 1 40420p 0 41150p 0 41170p 1 41400p 1
+ 41420p 0 41650p 0 41670p 1 42150p 1 42170p 0 42650p 0 42670p 1 43400p 1
+ 43420p 0 43650p 0 43670p 1 43900p 1 43920p 0 44150p 0 44170p 1 44400p 1
+ 44420p 0 44900p 0 44920p 1 46150p 1 46170p 0 46400p 0 46420p 1 46650p 1
+ 46670p 0 47650p 0 47670p 1 48400p 1 48420p 0 49150p 0 49170p 1 49400p 1
+ 49420p 0 49900p 0 49920p 1 50150p 1 50170p 0 50650p 0 50670p 1 51150p 1
+ 51170p 0 51400p 0 51420p 1 51900p 1 51920p 0 52150p 0 52170p 1 52400p 1
+ 52420p 0 52650p 0 52670p 1 53150p 1 53170p 0 53400p 0 53420p 1 54400p 1
+ 54420p 0 54650p 0 54670p 1 55150p 1 55170p 0 55900p 0 55920p 1 56400p 1
+ 56420p 0 56650p 0 56670p 1 56900p 1 56920p 0 57400p 0 57420p 1 57650p 1
+ 57670p 0 57900p 0 57920p 1 58650p 1 58670p 0 58900p 0 58920p 1 59650p 1
+ 59670p 0 60150p 0 60170p 1 60650p 1 60670p 0 61150p 0 61170p 1 61400p 1
+ 61420p 0 61650p 0 61670p 1 61900p 1 61920p 0 62150p 0 62170p 1 62400p 1
+ 62420p 0 62650p 0 62670p 1)
Vod0 od0 0 PWL(0p 0 25p 0 45p 1 775p 1 795p 0 1525p 0
+ 1545p 1 1775p 1 1795p 0 2275p 0 2295p 1 2525p 1 2545p 0 3025p 0
+ 3045p 1 3525p 1 3545p 0 3775p 0 3795p 1 4275p 1 4295p 0 4525p 0
+ 4545p 1 4775p 1 4795p 0 5025p 0 5045p 1 5525p 1 5545p 0 5775p 0
+ 5795p 1 6775p 1 6795p 0 7025p 0 7045p 1 7525p 1 7545p 0 8275p 0
+ 8295p 1 8775p 1 8795p 0 9025p 0 9045p 1 9275p 1 9295p 0 9775p 0
+ 9795p 1 10025p 1 10045p 0 10275p 0 10295p 1 11025p 1 11045p 0 11275p 0
+ 11295p 1 12025p 1 12045p 0 12525p 0 12545p 1 13025p 1 13045p 0 13525p 0
+ 13545p 1 13775p 1 13795p 0 14025p 0 14045p 1 14275p 1 14295p 0 14525p 0
+ 14545p 1 14775p 1 14795p 0 15025p 0 15045p 1 16775p 1 16795p 0 18275p 0
+ 18295p 1 18525p 1 18545p 0 19775p 0 19795p 1 20275p 1 20295p 0 21275p 0
+ 21295p 1 21525p 1 21545p 0 21775p 0 21795p 1 22025p 1 22045p 0 22775p 0
+ 22795p 1 23775p 1 23795p 0 24275p 0 24295p 1 24525p 1 24545p 0 25275p 0
+ 25295p 1 25525p 1 25545p 0 25775p 0 25795p 1 26275p 1 26295p 0 26775p 0
+ 26795p 1 27525p 1 27545p 0 27775p 0 27795p 1 28025p 1 28045p 0 28275p 0
+ 28295p 1 28525p 1 28545p 0 29025p 0 29045p 1 30275p 1 30295p 0 30525p 0
+ 30545p 1 30775p 1 30795p 0 31775p 0 31795p 1 32525p 1 32545p 0 33275p 0
+ 33295p 1 33525p 1 33545p 0 34025p 0 34045p 1 34275p 1 34295p 0 34775p 0
+ 34795p 1 35275p 1 35295p 0 35525p 0 35545p 1 36025p 1 36045p 0 36275p 0
+ 36295p 1 36525p 1 36545p 0 36775p 0 36795p 1 37275p 1 37295p 0 37525p 0
+ 37545p 1 38525p 1 38545p 0 38775p 0 38795p 1 39275p 1 39295p 0 40025p 0
+ 40045p 1 40525p 1 40545p 0 40775p 0 40795p 1 41025p 1 41045p 0 41525p 0
+ 41545p 1 41775p 1 41795p 0 42025p 0 42045p 1 42775p 1 42795p 0 43025p 0
+ 43045p 1 43775p 1 43795p 0 44275p 0 44295p 1 44775p 1 44795p 0 45275p 0
+ 45295p 1 45525p 1 45545p 0 45775p 0 45795p 1 46025p 1 46045p 0 46275p 0
+ 46295p 1 46525p 1 46545p 0 46775p 0 46795p 1 48525p 1 48545p 0 50025p 0
+ 50045p 1 50275p 1 50295p 0 51525p 0 51545p 1 52025p 1 52045p 0 53025p 0
+ 53045p 1 53275p 1 53295p 0 53525p 0 53545p 1 53775p 1 53795p 0 54525p 0
+ 54545p 1 55525p 1 55545p 0 56025p 0 56045p 1 56275p 1 56295p 0 57025p 0
+ 57045p 1 57275p 1 57295p 0 57525p 0 57545p 1 58025p 1 58045p 0 58525p 0
+ 58545p 1 59275p 1 59295p 0 59525p 0 59545p 1 59775p 1 59795p 0 60025p 0
+ 60045p 1 60275p 1 60295p 0 60775p 0 60795p 1 62025p 1 62045p 0 62275p 0
+ 62295p 1 62525p 1 62545p 0 63525p 0 63545p 1)
Vev1 ev1 0 PWL(0p 1 900p 1 920p 0 2400p 0 2420p 1 2650p 1
+ 2670p 0 3900p 0 3920p 1 4400p 1 4420p 0 5400p 0 5420p 1 5650p 1
+ 5670p 0 5900p 0 5920p 1 6150p 1 6170p 0 6900p 0 6920p 1 7900p 1
+ 7920p 0 8400p 0 8420p 1 8650p 1 8670p 0 9400p 0 9420p 1 9650p 1
+ 9670p 0 9900p 0 9920p 1 10400p 1 10420p 0 10900p 0 10920p 1 11650p 1
+ 11670p 0 11900p 0 11920p 1 12150p 1 12170p 0 12400p 0 12420p 1 12650p 1
+ 12670p 0 13150p 0 13170p 1 14400p 1 14420p 0 14650p 0 14670p 1 14900p 1
+ 14920p 0 15900p 0 15920p 1 16650p 1 16670p 0 17400p 0 17420p 1 17650p 1
+ 17670p 0 18150p 0 18170p 1 18400p 1 18420p 0 18900p 0 18920p 1 19400p 1
+ 19420p 0 19650p 0 19670p 1 20150p 1 20170p 0 20400p 0 20420p 1 20650p 1
+ 20670p 0 20900p 0 20920p 1 21400p 1 21420p 0 21650p 0 21670p 1 22650p 1
+ 22670p 0 22900p 0 22920p 1 23400p 1 23420p 0 24150p 0 24170p 1 24650p 1
+ 24670p 0 24900p 0 24920p 1 25150p 1 25170p 0 25650p 0 25670p 1 25900p 1
+ 25920p 0 26150p 0 26170p 1 26900p 1 26920p 0 27150p 0 27170p 1 27900p 1
+ 27920p 0 28400p 0 28420p 1 28900p 1 28920p 0 29400p 0 29420p 1 29650p 1
+ 29670p 0 29900p 0 29920p 1 30150p 1 30170p 0 30400p 0 30420p 1 30650p 1
+ 30670p 0 30900p 0 30920p 1 32650p 1 32670p 0 34150p 0 34170p 1 34400p 1
+ 34420p 0 35650p 0 35670p 1 36150p 1 36170p 0 37150p 0 37170p 1 37400p 1
+ 37420p 0 37650p 0 37670p 1 37900p 1 37920p 0 38650p 0 38670p 1 39650p 1
+ 39670p 0 40150p 0 40170p 1 40400p 1 40420p 0 41150p 0 41170p 1 41400p 1
+ 41420p 0 41650p 0 41670p 1 42150p 1 42170p 0 42650p 0 42670p 1 43400p 1
+ 43420p 0 43650p 0 43670p 1 43900p 1 43920p 0 44150p 0 44170p 1 44400p 1
+ 44420p 0 44900p 0 44920p 1 46150p 1 46170p 0 46400p 0 46420p 1 46650p 1
+ 46670p 0 47650p 0 47670p 1 48400p 1 48420p 0 49150p 0 49170p 1 49400p 1
+ 49420p 0 49900p 0 49920p 1 50150p 1 50170p 0 50650p 0 50670p 1 51150p 1
+ 51170p 0 51400p 0 51420p 1 51900p 1 51920p 0 52150p 0 52170p 1 52400p 1
+ 52420p 0 52650p 0 52670p 1 53150p 1 53170p 0 53400p 0 53420p 1 54400p 1
+ 54420p 0 54650p 0 54670p 1 55150p 1 55170p 0 55900p 0 55920p 1 56400p 1
+ 56420p 0 56650p 0 56670p 1 56900p 1 56920p 0 57400p 0 57420p 1 57650p 1
+ 57670p 0 57900p 0 57920p 1 58650p 1 58670p 0 58900p 0 58920p 1 59650p 1
+ 59670p 0 60150p 0 60170p 1 60650p 1 60670p 0 61150p 0 61170p 1 61400p 1
+ 61420p 0 61650p 0 61670p 1 61900p 1 61920p 0 62150p 0 62170p 1 62400p 1
+ 62420p 0 62650p 0 62670p 1) td=62.5p
Vev2 ev2 0 PWL(0p 1 900p 1 920p 0 2400p 0 2420p 1 2650p 1
+ 2670p 0 3900p 0 3920p 1 4400p 1 4420p 0 5400p 0 5420p 1 5650p 1
+ 5670p 0 5900p 0 5920p 1 6150p 1 6170p 0 6900p 0 6920p 1 7900p 1
+ 7920p 0 8400p 0 8420p 1 8650p 1 8670p 0 9400p 0 9420p 1 9650p 1
+ 9670p 0 9900p 0 9920p 1 10400p 1 10420p 0 10900p 0 10920p 1 11650p 1
+ 11670p 0 11900p 0 11920p 1 12150p 1 12170p 0 12400p 0 12420p 1 12650p 1
+ 12670p 0 13150p 0 13170p 1 14400p 1 14420p 0 14650p 0 14670p 1 14900p 1
+ 14920p 0 15900p 0 15920p 1 16650p 1 16670p 0 17400p 0 17420p 1 17650p 1
+ 17670p 0 18150p 0 18170p 1 18400p 1 18420p 0 18900p 0 18920p 1 19400p 1
+ 19420p 0 19650p 0 19670p 1 20150p 1 20170p 0 20400p 0 20420p 1 20650p 1
+ 20670p 0 20900p 0 20920p 1 21400p 1 21420p 0 21650p 0 21670p 1 22650p 1
+ 22670p 0 22900p 0 22920p 1 23400p 1 23420p 0 24150p 0 24170p 1 24650p 1
+ 24670p 0 24900p 0 24920p 1 25150p 1 25170p 0 25650p 0 25670p 1 25900p 1
+ 25920p 0 26150p 0 26170p 1 26900p 1 26920p 0 27150p 0 27170p 1 27900p 1
+ 27920p 0 28400p 0 28420p 1 28900p 1 28920p 0 29400p 0 29420p 1 29650p 1
+ 29670p 0 29900p 0 29920p 1 30150p 1 30170p 0 30400p 0 30420p 1 30650p 1
+ 30670p 0 30900p 0 30920p 1 32650p 1 32670p 0 34150p 0 34170p 1 34400p 1
+ 34420p 0 35650p 0 35670p 1 36150p 1 36170p 0 37150p 0 37170p 1 37400p 1
+ 37420p 0 37650p 0 37670p 1 37900p 1 37920p 0 38650p 0 38670p 1 39650p 1
+ 39670p 0 40150p 0 40170p 1 40400p 1 40420p 0 41150p 0 41170p 1 41400p 1
+ 41420p 0 41650p 0 41670p 1 42150p 1 42170p 0 42650p 0 42670p 1 43400p 1
+ 43420p 0 43650p 0 43670p 1 43900p 1 43920p 0 44150p 0 44170p 1 44400p 1
+ 44420p 0 44900p 0 44920p 1 46150p 1 46170p 0 46400p 0 46420p 1 46650p 1
+ 46670p 0 47650p 0 47670p 1 48400p 1 48420p 0 49150p 0 49170p 1 49400p 1
+ 49420p 0 49900p 0 49920p 1 50150p 1 50170p 0 50650p 0 50670p 1 51150p 1
+ 51170p 0 51400p 0 51420p 1 51900p 1 51920p 0 52150p 0 52170p 1 52400p 1
+ 52420p 0 52650p 0 52670p 1 53150p 1 53170p 0 53400p 0 53420p 1 54400p 1
+ 54420p 0 54650p 0 54670p 1 55150p 1 55170p 0 55900p 0 55920p 1 56400p 1
+ 56420p 0 56650p 0 56670p 1 56900p 1 56920p 0 57400p 0 57420p 1 57650p 1
+ 57670p 0 57900p 0 57920p 1 58650p 1 58670p 0 58900p 0 58920p 1 59650p 1
+ 59670p 0 60150p 0 60170p 1 60650p 1 60670p 0 61150p 0 61170p 1 61400p 1
+ 61420p 0 61650p 0 61670p 1 61900p 1 61920p 0 62150p 0 62170p 1 62400p 1
+ 62420p 0 62650p 0 62670p 1) td=125p
Vod1 od1 0 PWL(0p 0 25p 0 45p 1 775p 1 795p 0 1525p 0
+ 1545p 1 1775p 1 1795p 0 2275p 0 2295p 1 2525p 1 2545p 0 3025p 0
+ 3045p 1 3525p 1 3545p 0 3775p 0 3795p 1 4275p 1 4295p 0 4525p 0
+ 4545p 1 4775p 1 4795p 0 5025p 0 5045p 1 5525p 1 5545p 0 5775p 0
+ 5795p 1 6775p 1 6795p 0 7025p 0 7045p 1 7525p 1 7545p 0 8275p 0
+ 8295p 1 8775p 1 8795p 0 9025p 0 9045p 1 9275p 1 9295p 0 9775p 0
+ 9795p 1 10025p 1 10045p 0 10275p 0 10295p 1 11025p 1 11045p 0 11275p 0
+ 11295p 1 12025p 1 12045p 0 12525p 0 12545p 1 13025p 1 13045p 0 13525p 0
+ 13545p 1 13775p 1 13795p 0 14025p 0 14045p 1 14275p 1 14295p 0 14525p 0
+ 14545p 1 14775p 1 14795p 0 15025p 0 15045p 1 16775p 1 16795p 0 18275p 0
+ 18295p 1 18525p 1 18545p 0 19775p 0 19795p 1 20275p 1 20295p 0 21275p 0
+ 21295p 1 21525p 1 21545p 0 21775p 0 21795p 1 22025p 1 22045p 0 22775p 0
+ 22795p 1 23775p 1 23795p 0 24275p 0 24295p 1 24525p 1 24545p 0 25275p 0
+ 25295p 1 25525p 1 25545p 0 25775p 0 25795p 1 26275p 1 26295p 0 26775p 0
+ 26795p 1 27525p 1 27545p 0 27775p 0 27795p 1 28025p 1 28045p 0 28275p 0
+ 28295p 1 28525p 1 28545p 0 29025p 0 29045p 1 30275p 1 30295p 0 30525p 0
+ 30545p 1 30775p 1 30795p 0 31775p 0 31795p 1 32525p 1 32545p 0 33275p 0
+ 33295p 1 33525p 1 33545p 0 34025p 0 34045p 1 34275p 1 34295p 0 34775p 0
+ 34795p 1 35275p 1 35295p 0 35525p 0 35545p 1 36025p 1 36045p 0 36275p 0
+ 36295p 1 36525p 1 36545p 0 36775p 0 36795p 1 37275p 1 37295p 0 37525p 0
+ 37545p 1 38525p 1 38545p 0 38775p 0 38795p 1 39275p 1 39295p 0 40025p 0
+ 40045p 1 40525p 1 40545p 0 40775p 0 40795p 1 41025p 1 41045p 0 41525p 0
+ 41545p 1 41775p 1 41795p 0 42025p 0 42045p 1 42775p 1 42795p 0 43025p 0
+ 43045p 1 43775p 1 43795p 0 44275p 0 44295p 1 44775p 1 44795p 0 45275p 0
+ 45295p 1 45525p 1 45545p 0 45775p 0 45795p 1 46025p 1 46045p 0 46275p 0
+ 46295p 1 46525p 1 46545p 0 46775p 0 46795p 1 48525p 1 48545p 0 50025p 0
+ 50045p 1 50275p 1 50295p 0 51525p 0 51545p 1 52025p 1 52045p 0 53025p 0
+ 53045p 1 53275p 1 53295p 0 53525p 0 53545p 1 53775p 1 53795p 0 54525p 0
+ 54545p 1 55525p 1 55545p 0 56025p 0 56045p 1 56275p 1 56295p 0 57025p 0
+ 57045p 1 57275p 1 57295p 0 57525p 0 57545p 1 58025p 1 58045p 0 58525p 0
+ 58545p 1 59275p 1 59295p 0 59525p 0 59545p 1 59775p 1 59795p 0 60025p 0
+ 60045p 1 60275p 1 60295p 0 60775p 0 60795p 1 62025p 1 62045p 0 62275p 0
+ 62295p 1 62525p 1 62545p 0 63525p 0 63545p 1) td=62.5p
Vod2 od2 0 PWL(0p 0 25p 0 45p 1 775p 1 795p 0 1525p 0
+ 1545p 1 1775p 1 1795p 0 2275p 0 2295p 1 2525p 1 2545p 0 3025p 0
+ 3045p 1 3525p 1 3545p 0 3775p 0 3795p 1 4275p 1 4295p 0 4525p 0
+ 4545p 1 4775p 1 4795p 0 5025p 0 5045p 1 5525p 1 5545p 0 5775p 0
+ 5795p 1 6775p 1 6795p 0 7025p 0 7045p 1 7525p 1 7545p 0 8275p 0
+ 8295p 1 8775p 1 8795p 0 9025p 0 9045p 1 9275p 1 9295p 0 9775p 0
+ 9795p 1 10025p 1 10045p 0 10275p 0 10295p 1 11025p 1 11045p 0 11275p 0
+ 11295p 1 12025p 1 12045p 0 12525p 0 12545p 1 13025p 1 13045p 0 13525p 0
+ 13545p 1 13775p 1 13795p 0 14025p 0 14045p 1 14275p 1 14295p 0 14525p 0
+ 14545p 1 14775p 1 14795p 0 15025p 0 15045p 1 16775p 1 16795p 0 18275p 0
+ 18295p 1 18525p 1 18545p 0 19775p 0 19795p 1 20275p 1 20295p 0 21275p 0
+ 21295p 1 21525p 1 21545p 0 21775p 0 21795p 1 22025p 1 22045p 0 22775p 0
+ 22795p 1 23775p 1 23795p 0 24275p 0 24295p 1 24525p 1 24545p 0 25275p 0
+ 25295p 1 25525p 1 25545p 0 25775p 0 25795p 1 26275p 1 26295p 0 26775p 0
+ 26795p 1 27525p 1 27545p 0 27775p 0 27795p 1 28025p 1 28045p 0 28275p 0
+ 28295p 1 28525p 1 28545p 0 29025p 0 29045p 1 30275p 1 30295p 0 30525p 0
+ 30545p 1 30775p 1 30795p 0 31775p 0 31795p 1 32525p 1 32545p 0 33275p 0
+ 33295p 1 33525p 1 33545p 0 34025p 0 34045p 1 34275p 1 34295p 0 34775p 0
+ 34795p 1 35275p 1 35295p 0 35525p 0 35545p 1 36025p 1 36045p 0 36275p 0
+ 36295p 1 36525p 1 36545p 0 36775p 0 36795p 1 37275p 1 37295p 0 37525p 0
+ 37545p 1 38525p 1 38545p 0 38775p 0 38795p 1 39275p 1 39295p 0 40025p 0
+ 40045p 1 40525p 1 40545p 0 40775p 0 40795p 1 41025p 1 41045p 0 41525p 0
+ 41545p 1 41775p 1 41795p 0 42025p 0 42045p 1 42775p 1 42795p 0 43025p 0
+ 43045p 1 43775p 1 43795p 0 44275p 0 44295p 1 44775p 1 44795p 0 45275p 0
+ 45295p 1 45525p 1 45545p 0 45775p 0 45795p 1 46025p 1 46045p 0 46275p 0
+ 46295p 1 46525p 1 46545p 0 46775p 0 46795p 1 48525p 1 48545p 0 50025p 0
+ 50045p 1 50275p 1 50295p 0 51525p 0 51545p 1 52025p 1 52045p 0 53025p 0
+ 53045p 1 53275p 1 53295p 0 53525p 0 53545p 1 53775p 1 53795p 0 54525p 0
+ 54545p 1 55525p 1 55545p 0 56025p 0 56045p 1 56275p 1 56295p 0 57025p 0
+ 57045p 1 57275p 1 57295p 0 57525p 0 57545p 1 58025p 1 58045p 0 58525p 0
+ 58545p 1 59275p 1 59295p 0 59525p 0 59545p 1 59775p 1 59795p 0 60025p 0
+ 60045p 1 60275p 1 60295p 0 60775p 0 60795p 1 62025p 1 62045p 0 62275p 0
+ 62295p 1 62525p 1 62545p 0 63525p 0 63545p 1) td=125p
* frame select: frame 2 before ts1, frame 1 before ts2, frame 0 after
Bxck xck 0 V = time < 1e-9*v(ts1) ? v(ck2f) : (time < 1e-9*v(ts2) ? v(ck1f) : v(ck0f))
Bxev xev 0 V = time < 1e-9*v(ts1) ? v(ev2) : (time < 1e-9*v(ts2) ? v(ev1) : v(ev0))
Bxod xod 0 V = time < 1e-9*v(ts1) ? v(od2) : (time < 1e-9*v(ts2) ? v(od1) : v(od0))
* CML levels: each side between vdd - 0.3 V and vdd
Bckp ckp 0 V = {vdd} - 0.3 + 0.3*v(xck)
Bckn ckn 0 V = {vdd} - 0.3*v(xck)
Bevp evp 0 V = {vdd} - 0.3 + 0.3*v(xev)
Bevn evn 0 V = {vdd} - 0.3*v(xev)
Bodp odp 0 V = {vdd} - 0.3 + 0.3*v(xod)
Bodn odn 0 V = {vdd} - 0.3*v(xod)

Xdut evp evn odp odn ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 clk_word vdd 0 demux
Cl0 d0 0 1f
Cl1 d1 0 1f
Cl2 d2 0 1f
Cl3 d3 0 1f
Cl4 d4 0 1f
Cl5 d5 0 1f
Cl6 d6 0 1f
Cl7 d7 0 1f
Clw clk_word 0 2f

.control
set wr_singlescale
set wr_vecnames
shell sed -n s:^.demuxpy.::p *.sp | tee demux_post.py | wc -l
tran 2p 60n uic
meas tran i_avg avg i(Vdd) from=10n to=60n
let i_demux_ma = -1e3*i_avg
print i_demux_ma
wrdata demux_run1.dat v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(clk_word) v(ckp) v(evp) v(odp)
shell python3 demux_post.py demux_run1.dat none
alter Vts1 dc=20.052
alter Vts2 dc=30.116
tran 2p 40n uic
meas tran i_avg2 avg i(Vdd) from=10n to=40n
let swap_i_demux_ma = -1e3*i_avg2
print swap_i_demux_ma
wrdata demux_swap.dat v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(clk_word) v(ckp) v(evp) v(odp)
shell python3 demux_post.py demux_swap.dat swap_
.endc

* post-step (written to the run folder as demux_post.py by the first shell line above)
*demuxpy import sys
*demuxpy import numpy as np
*demuxpy f, tag = sys.argv[1], sys.argv[2]
*demuxpy tag = "" if tag == "none" else tag
*demuxpy names = open(f).readline().split()
*demuxpy a = np.loadtxt(f, skiprows=1)
*demuxpy col = {n: a[:, i] for i, n in enumerate(names)}
*demuxpy t = col["time"]
*demuxpy vth = np.mean(col["v(vdd)"]) / 2
*demuxpy def edges(v):
*demuxpy     s = v > vth
*demuxpy     i = np.nonzero(s[1:] != s[:-1])[0]
*demuxpy     return t[i] + (vth - v[i]) * (t[i+1] - t[i]) / (v[i+1] - v[i])
*demuxpy t0 = 10e-9
*demuxpy cw = edges(col["v(clk_word)"])
*demuxpy cw = cw[cw > t0]
*demuxpy dt = np.concatenate([edges(col["v(d%d)" % k]) for k in range(8)])
*demuxpy dt = np.sort(dt[dt > t0])
*demuxpy margin = min(np.min(np.abs(dt - c)) for c in cw)
*demuxpy # words: sample d0..d7 at each clk_word edge; stream d0 first (earliest)
*demuxpy bits = []
*demuxpy for c in cw:
*demuxpy     j = np.searchsorted(t, c)
*demuxpy     bits += [int(col["v(d%d)" % k][j] > vth) for k in range(8)]
*demuxpy bits = np.array(bits)
*demuxpy r = [1]*7; ref = []
*demuxpy for _ in range(127):
*demuxpy     ref.append(r[6]); r = [r[6] ^ r[5]] + r[:6]
*demuxpy ref = np.array(ref)
*demuxpy best = None
*demuxpy for k in range(127):
*demuxpy     e = int(np.sum(bits != ref[(k + np.arange(len(bits))) % 127]))
*demuxpy     if best is None or e < best[0]:
*demuxpy         best = (e, k)
*demuxpy err, k = best
*demuxpy # absolute index of the first counted d0: bit i is centred near i*125 ps + 35 ps at the input
*demuxpy i0 = k
*demuxpy while (cw[0] - (i0 + 127) * 125e-12) > 0:
*demuxpy     i0 += 127
*demuxpy lat = cw[0] - (i0 * 125e-12 + 35e-12)
*demuxpy cwi = np.diff(cw)
*demuxpy print("%sword_margin_ps = %.1f" % (tag, margin * 1e12))
*demuxpy print("%sbit_errors = %d" % (tag, err))
*demuxpy print("%sbits_counted = %d" % (tag, len(bits)))
*demuxpy print("%sd0_sent_index_mod127 = %d" % (tag, k))
*demuxpy print("%sd0_is_odd_bit = %d" % (tag, i0 % 2))
*demuxpy print("%sd0_latency_ps = %.0f" % (tag, lat * 1e12))
*demuxpy print("%sclk_word_half_min_ps = %.1f" % (tag, cwi.min() * 1e12))
*demuxpy print("%sclk_word_half_max_ps = %.1f" % (tag, cwi.max() * 1e12))
.end
