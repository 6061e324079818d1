* Independent delay bench for the comparator, written separately from the datasheet's bench
* (comparator/xschem/tb_delay.sch) and not netlisted from xschem.
* It writes waveforms with wrdata; Python (ufcimlatch.delaycheck) finds the 50 % crossings
* with numpy, so neither the bench nor the measurement is shared with the CACE datasheet bench.
* Placeholders (a word between two at-signs) are filled by ufcimlatch.delaycheck.
.lib @lib@ @corner@
.include @dut@
.option temp=@temp@
VDD vdd 0 @vdd@
VLAT vlat 0 @vdd@
VSS vss 0 0
* one evaluation: clk rises at 2 ns, rstn follows t_dR later
VCLK clk 0 pwl(0 0 2n 0 2.05n @vdd@)
VRST rstn 0 pwl(0 0 @trst0@ 0 @trst1@ @vdd@)
VP inp 0 @vinp@
VN inn 0 @vinn@
X1 inp inn clk rstn outp outn vdd vlat vss comparator
CLP outp 0 @cload@
CLN outn 0 @cload@
.control
set wr_singlescale
set wr_vecnames
tran 2p @tstop@
wrdata @out@ v(clk) v(outp) v(outn)
quit
.endc
.end
