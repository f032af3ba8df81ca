* INTERCEPT AT THE FIRST LEVEL
* Follows two_tone.ctl in a loop over two tone levels. The first level gives
* the tone gain and the intercept, which wait in the const plot, because
* string copies of results came back garbled after a later transient. The
* second gives the products' slope, and the intercept is printed only when
* the slope lies within 3 +- 0.3 dB per dB.
let iip3_level_dbm = ($tone_level) + (fundamental_db - im3_db) / 2
if $first
  let available_db = db(sqrt(0.4 * 10^(($tone_level) / 10)) / 2)
  let tone_gain_db = fundamental_db - available_db
  print tone_gain_db
  set first_level = $tone_level
  set level_plot = $curplot
  setplot const
  let first_im3 = {$level_plot}.im3_db
  let first_iip3 = {$level_plot}.iip3_level_dbm
  setplot $level_plot
  set first = 0
else
  let im3_slope = (im3_db - const.first_im3) / (($tone_level) - ($first_level))
  print im3_slope
  if (im3_slope ge 2.7) * (im3_slope le 3.3)
    let iip3_dbm = const.first_iip3
    print iip3_dbm
  else
    echo "$bench: IM3 rises by $&im3_slope dB per dB between $first_level and $tone_level dBm, outside 3 +- 0.3, so no IIP3 is given"
  end
end
