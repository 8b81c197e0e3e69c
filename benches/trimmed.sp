trimmed: code nearest 200 MHz, its frequency and supply current

.param code=64
.include benches/common/dut.inc
.include benches/common/conditioning.inc
.include benches/common/solver.inc
.include benches/common/trim_lines.inc

Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
Ren en_drive en 2.5k

.control
* SEARCH
* Frequency falls with code, and the period is close to linear in code. Code 0
* runs first. Each later code comes from a straight line in period through the
* closest codes above and at or below 200 MHz, or, until both are known,
* through the last two codes run. After code 0 alone the period is taken to
* grow by 0.7% of its code-0 value per code, as it does at tt. The search
* keeps low above and high at or below 200 MHz as a bisection would, in fewer
* runs. Every run also averages the supply current over its own ring periods.
let freqs = vector(128)*0
let currents = vector(128)*0
let low = -1
let high = -1
let previous = -1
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
    if trim_code < 0 and low >= 0 and high - low = 1
      let trim_code = high
      if abs(freqs[low] - 200) <= abs(freqs[high] - 200)
        let trim_code = low
      end
    end
    if trim_code < 0
      if previous < 0
        let guess = (freqs[0]/200 - 1)/0.007
      else
        let first = previous
        let second = next
        if high >= 0
          let first = low
          let second = high
        end
        let guess = first + (second - first)*(1/200 - 1/freqs[first])/(1/freqs[second] - 1/freqs[first])
      end
      let previous = next
      let next = floor(guess)
      if next <= low
        let next = low + 1
      end
      if high >= 0 and next >= high
        let next = high - 1
      end
      if next > 127
        let next = 127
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
