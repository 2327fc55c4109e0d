FIGDUO IF buffer loop gain

.param en_bias=1 en_shm=1 en_fm=0 agate=0.45 phase=0
.include ../circuit/figduo.spice
.include surroundings.inc
.include frozen.inc
vdd vdd 0 {vdd}

* Break the loop at both feedback resistors, the n side in opposite sense
* The injections are antisymmetric, so the loop read is the differential buffer loop.
vinj outp fbp dc 0 ac 0
vinjn fbn outn dc 0 ac 0
iinj 0 fbp dc 0 ac 0
iinjn fbn 0 dc 0 ac 0
izt 0 outp dc 0 ac 0
iztn outn 0 dc 0 ac 0
vcmclose vcm vcma 0

.control
set num_threads=1
set appendwrite
* mode 1 is subharmonic, 0 fundamental; phase -1 is the LO off
foreach mode 1 0
  foreach state 0 45 90 -1
    * Set the mode and LO phase
    if $mode = 1
      alterparam en_shm=1
      alterparam en_fm=0
      set tag = shm
    else
      alterparam en_shm=0
      alterparam en_fm=1
      set tag = fm
    end
    if $state < 0
      alterparam agate=0
      alterparam phase=0
      set phasetag = off
    else
      alterparam agate=0.45
      alterparam phase=$state
      set phasetag = $state
    end
    reset
    set out = loop_tia_{$tag}_{$phasetag}.raw
    shell rm -f $out

    op
    write $out i(vcore)

    * Inject a voltage
    alter @vinj[acmag]=1
    alter @vinjn[acmag]=1
    alter @iinj[acmag]=0
    alter @iinjn[acmag]=0
    alter @izt[acmag]=0
    alter @iztn[acmag]=0
    ac dec 20 1e4 1e11
    write $out v(fbp) v(outp)

    * Inject a current
    alter @vinj[acmag]=0
    alter @vinjn[acmag]=0
    alter @iinj[acmag]=1
    alter @iinjn[acmag]=1
    ac dec 20 1e4 1e11
    write $out i(vinj)

    * Drive the outputs for the transimpedance into 50 ohm per side
    alter @iinj[acmag]=0
    alter @iinjn[acmag]=0
    alter @izt[acmag]=1
    alter @iztn[acmag]=1
    ac dec 20 1e4 1e11
    write $out v(loadp)
    alter @izt[acmag]=0
    alter @iztn[acmag]=0
    destroy all
  end
end
.endc
.end
