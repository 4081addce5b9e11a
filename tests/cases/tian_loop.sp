known differential loop for the tian probe
* two-pole loop: gain 100, pole at 20 MHz in the driver, 1k into 1k || 1n at the load
e1p mp 0 bn bp 50
e1n mn 0 bp bn 50
rmp mp 0 1meg
rmn mn 0 1meg
rfp mp fp 1k
cfp fp 0 {1/(2*3.14159265358979*20e6*1e3)}
rfn mn fn 1k
cfn fn 0 {1/(2*3.14159265358979*20e6*1e3)}
e2p ap0 0 fp 0 1
e2n an0 0 fn 0 1
rop ap0 ap 1k
ron an0 an 1k
vprobep bp ap dc 0 ac 1
vproben bn an dc 0 ac 1 180
iprobep 0 bp dc 0 ac 0
iproben 0 bn dc 0 ac 0 180
rip bp 0 1k
rin bn 0 1k
cip bp 0 1n
cin bn 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
wrdata loop_amplify_v.txt v(bp) v(bn) i(vprobep) i(vproben)
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
ac dec 40 1k 10g
wrdata loop_amplify_i.txt v(bp) v(bn) i(vprobep) i(vproben)
.endc
.end
