FIGDUO common-mode loop gain

.param en_bias=1 en_shm=1 en_fm=0 agate=0.45 phase=0
.include ../circuit/figduo.spice
.include surroundings.inc
.include frozen.inc
vdd vdd 0 {vdd}

* Break the loop between the amplifier output and the load gates
vinj vcm vcma dc 0 ac 0
iinj 0 vcma dc 0 ac 0
vtiaclosep outp fbp 0
vtiaclosen outn fbn 0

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
    set out = loop_cm_{$tag}_{$phasetag}.raw
    shell rm -f $out

    op
    write $out i(vcore)

    * Inject a voltage
    alter @vinj[acmag]=1
    alter @iinj[acmag]=0
    ac dec 20 1e3 1e11
    write $out v(vcma) v(vcm)

    * Inject a current
    alter @vinj[acmag]=0
    alter @iinj[acmag]=1
    ac dec 20 1e3 1e11
    write $out i(vinj)
    alter @iinj[acmag]=0
    destroy all
  end
end
.endc
.end
