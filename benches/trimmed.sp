trimmed: code nearest 200 MHz, its frequency and supply current

.param code=64
.include benches/common/dut.inc
.include benches/common/conditioning.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_drive en 2.5k

.control
* SEARCH
* Frequency falls with code, and the period is close to linear in code. After
* both ends, each run takes the code that a straight line through the period
* at low and high gives for 200 MHz, so the search keeps low above and high at
* or below 200 MHz as a bisection would, in fewer runs. Every run also
* averages the supply current over its own ring periods.
let freqs = vector(128)*0
let currents = vector(128)*0
let low = -1
let high = -1
let next = 0
let trim_code = -1
let failed = 0
while trim_code < 0 and failed = 0
  setplot const
  alterparam code = $&next
  reset
  benches/common/run_to_rise xdut.tap $&vdd_half 10 10p 250n i(Vdd)
  benches/common/frequency f_search_mhz xdut.tap $&vdd_half 4 10
  let supply_current = 0
  if f_search_mhz > 0
    meas tran supply_current avg i(Vdd) from=edge_first to=edge_last
  end
  let const.freqs[const.next] = f_search_mhz
  let const.currents[const.next] = supply_current
  setplot const

  * NEXT CODE
  if freqs[next] = 0 or currents[next] >= 0
    let failed = 1
  else
    if freqs[next] > 200
      let low = next
    else
      let high = next
    end
    if high = 0
      let trim_code = 0
    end
    if low = 127
      let trim_code = 127
    end
    if trim_code < 0
      if high < 0
        let next = 127
      else
        if high - low = 1
          let trim_code = high
          if abs(freqs[low] - 200) <= abs(freqs[high] - 200)
            let trim_code = low
          end
        else
          let guess = low + (high - low)*(1/200 - 1/freqs[low])/(1/freqs[high] - 1/freqs[low])
          let next = floor(guess)
          if next <= low
            let next = low + 1
          end
          if next >= high
            let next = high - 1
          end
        end
      end
    end
  end
end

* TRIMMED CODE
if failed = 0
  let f_trimmed_mhz = freqs[trim_code]
  let i_enabled_ua = -currents[trim_code]*1e6
  print trim_code f_trimmed_mhz i_enabled_ua
else
  echo "trim_code not found: a run without a frequency or current"
end
.endc
.end
