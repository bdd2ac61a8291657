* one offset reading of benches/held.sp: bisection on the held input, inside a stopped transient
* The level L (VLEVEL = L x 0.05 mV) with the trip point in [L, L + 1), over the 2^bits levels
* from -2^(bits-1), then the pin differential with L held for one clock: the reading is the
* low end of its bracket. Each step sets its level t_early before edge k_edge, drops the decision
* of edge k_edge + 1 and reads that of edge k_edge + 2 before edge k_edge + 3, as the trim bench's
* instrument does (one decision dropped, one counted). Where the result is an end of the window,
* one more decision there tells a trip point beyond it: the end is the result, saturated.
* Unknown: DEC within 10 % of VDDL/2 on a counted decision, or the transient ended early.
* In: bits, k_edge, alive (0 once the transient has ended), t_first, tbit, t_early.
* Out: pins_read (V), sat, unknown; k_edge, the next edge.
* delete all drops the save list too: the running transient keeps the vectors it began with.
let span = 2^bits
let low = -span/2
let word = 0
let bit = span/2
let level = 0
let trip = 0
let check = 0
let going = alive
let sat = 0
let unknown = 1 - alive
while going gt 0
  if check eq 0
    let word = word + bit
    let level = low + word
  end
  let vlev = 50e-6*level
  alter vlevel dc=$&vlev
  let k_edge = k_edge + 3
  let t_next = t_first + k_edge*tbit - t_early
  delete all
  stop when time > $&t_next
  resume
  let n = length(time) - 1
  let high = v(dec)[n] gt 0.6*v(vddl)[n]
  if v(dec)[n] gt 0.4*v(vddl)[n]
    if high eq 0
      let unknown = 1
    end
  end
  if time[n] lt t_next
    let alive = 0
    let unknown = 1
    let going = 0
  end
  if going gt 0
    if check eq 0
      if high gt 0
        let word = word - bit
      end
      let bit = bit/2
      if bit lt 1
        let trip = low + word
        let going = 0
        if word eq 0
          let check = 1
          let level = low
          let going = 1
        end
        if word eq span - 1
          let check = 2
          let level = low + span
          let going = 1
        end
      end
    else
      if check eq 1
        let sat = high
      end
      if check eq 2
        if high eq 0
          let sat = 1
          let trip = low + span
        end
      end
      let going = 0
    end
  end
end
* the result held for one clock, then the pins
let pins_read = 0
if alive gt 0
  let vlev = 50e-6*trip
  alter vlevel dc=$&vlev
  let k_edge = k_edge + 1
  let t_next = t_first + k_edge*tbit - t_early
  delete all
  stop when time > $&t_next
  resume
  let n = length(time) - 1
  let pins_read = v(padp)[n] - v(padn)[n]
  if time[n] lt t_next
    let alive = 0
    let unknown = 1
  end
end
