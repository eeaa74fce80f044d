puflin noise : output noise of the core at static codes

.include ../spice/cell_array.spice
.include ../spice/puflin_core.spice

.param vddd = 1.2

* supplies and reference
.include pins.spice

* clock low, range enables and driver inputs
vclk     clk     0 0
ven_mid  en_mid  0 0
ven_low  en_low  0 0
vd_t1    d_t1    0 0
vd_t2    d_t2    0 0
vd_t3    d_t3    0 0
vd_t4    d_t4    0 0
vd_t5    d_t5    0 0
vd_t6    d_t6    0 0
vd_t7    d_t7    0 0
vd_t8    d_t8    0 0
vd_t9    d_t9    0 0
vd_t10   d_t10   0 0
vd_t11   d_t11   0 0
vd_t12   d_t12   0 0
vd_t13   d_t13   0 0
vd_t14   d_t14   0 0
vd_t15   d_t15   0 0
vd_t16   d_t16   0 0
vd_t17   d_t17   0 0
vd_t18   d_t18   0 0
vd_t19   d_t19   0 0
vd_t20   d_t20   0 0
vd_t21   d_t21   0 0
vd_t22   d_t22   0 0
vd_t23   d_t23   0 0
vd_t24   d_t24   0 0
vd_t25   d_t25   0 0
vd_t26   d_t26   0 0
vd_t27   d_t27   0 0
vd_t28   d_t28   0 0
vd_t29   d_t29   0 0
vd_t30   d_t30   0 0
vd_t31   d_t31   0 0
vd_b2    d_b2    0 0
vd_b1    d_b1    0 0
vd_b0    d_b0    0 0

* core and threshold net
xdut vdda vddd 0 iref out clk en_mid en_low
+ d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_t16 d_t17 d_t18 d_t19 d_t20 d_t21 d_t22 d_t23 d_t24 d_t25 d_t26 d_t27 d_t28 d_t29 d_t30 d_t31 d_b2 d_b1 d_b0 puflin_core
cload out 0 5p

.control
set num_threads=1
set numdgt=16

* logic high
let high = @vddd_src[dc]
set high = "$&high"

* vdda only serves as the nominal input that .noise asks for
alter @vdda_src[acmag] = 1
let spectrum_plot = -1

* Output noise from 1 Hz to 1 GHz, well past the pole of the load and the
* threshold net near 16 MHz, at two static codes of each range. The clock is
* held low, so this is the noise of a static level only.
foreach enable 0 1
  if $enable eq 0
    set range = high
    alter ven_mid dc = 0
    alter ven_low dc = 0
  else
    set range = low
    alter ven_mid dc = $high
    alter ven_low dc = $high
  end

  foreach code 128 255
    foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
      if floor($code / 8) ge $segment
        alter vd_t$segment dc = $high
      else
        alter vd_t$segment dc = 0
      end
    end

    let rest = $code - 8 * floor($code / 8)
    foreach bit 2 1 0
      if rest ge 2^$bit
        alter vd_b$bit dc = $high
        let rest = rest - 2^$bit
      else
        alter vd_b$bit dc = 0
      end
    end

    setplot const
    let spectrum_plot = spectrum_plot + 2
    let total_plot = spectrum_plot + 1
    set spectrum_plot = "$&spectrum_plot"
    set total_plot = "$&total_plot"

    noise v(out) vdda_src dec 10 1 1g
    if $sim_status ne 0
      echo "error: no noise analysis at code $code of the $range range"
      quit 1
    end

    * each run adds a spectrum plot and an integrated plot, in that order
    setplot noise$total_plot
    let noise_{$range}_{$code}_uv = onoise_total * 1e6
    print noise_{$range}_{$code}_uv
    setplot noise$spectrum_plot
    let spot_{$range}_{$code}_nv = onoise_spectrum[30] * 1e9
    print spot_{$range}_{$code}_nv
    setplot const
  end
end
.endc

.end
