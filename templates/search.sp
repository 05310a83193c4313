* ${label}
* Offsets and times are in seconds. The offset is the second event's 50 % point less the first's.
let s_centre = ${centre}
let s_width = ${halfwidth}
let s_floor = ${floor}
let s_phase = 0
let s_runs = 0
let s_doublings = 0
let s_status = 0
let s_lo = 0
let s_hi = 0
let s_lo_pass = 0
let s_hi_pass = 0
let s_lo_margin = 0
let s_hi_margin = 0
let s_lo_known = 0
let s_hi_known = 0
let s_moved = 0
let s_last = 0
let s_width_before = 0
let s_reference = 0
let s_limit = 1
let s_offset = ${reference}
${hold}
${shared}
while s_phase lt 9
  * EVENT TIMES
  let s_t1 = ${base1}
  if s_t1 lt ${base2} - s_offset
    let s_t1 = ${base2} - s_offset
  end
  let s_t2 = s_t1 + s_offset
  let s_a1 = s_t1 - ${lead1}
  let s_a2 = s_t2 - ${lead2}
  let s_b1 = s_a1 + ${ramp1}
  let s_b2 = s_a2 + ${ramp2}

  * Edge corners go on a 1 fs grid. A corner a few 1e-23 s from a time point that ngspice reached
  * by summing steps made the transient abort with a timestep too small. The stop is rounded up to
  * a whole ps, as in every other deck.
  let s_a1 = floor(s_a1 * 1e15 + 0.5) / 1e15
  let s_a2 = floor(s_a2 * 1e15 + 0.5) / 1e15
  let s_b1 = floor(s_b1 * 1e15 + 0.5) / 1e15
  let s_b2 = floor(s_b2 * 1e15 + 0.5) / 1e15
  let s_g1 = floor((s_a1 - ${guard}) * 1e15 + 0.5) / 1e15
  let s_g2 = floor((s_a2 - ${guard}) * 1e15 + 0.5) / 1e15
  let s_h1 = floor((s_b1 - ${guard}) * 1e15 + 0.5) / 1e15
  let s_h2 = floor((s_b2 - ${guard}) * 1e15 + 0.5) / 1e15
  let s_start = s_a1
  if s_a2 lt s_a1
    let s_start = s_a2
  end
  let s_stop = s_b1 + ${tail}
  if s_b2 gt s_b1
    let s_stop = s_b2 + ${tail}
  end
  let s_stop = floor(s_stop * 1e12 + 0.999999) / 1e12
  let s_end = s_stop - 2 * ${step}

  * RUN AND VERDICT
${run}
  set s_text_pass = "$$&m_pass"
  set s_text_delay = "$$&m_delay"
  set s_text_margin = "$$&m_margin"
  set s_text_known = "$$&m_known"
  destroy all
  let s_pass = $$s_text_pass
  let s_delay = $$s_text_delay
  let s_margin = $$s_text_margin
  let s_known = $$s_text_known
  let s_runs = s_runs + 1

  * NEXT OFFSET
  if s_phase eq 0
    if s_pass eq 0
      let s_status = 1
      let s_phase = 9
    else
      let s_reference = s_delay
      let s_offset = ${reference} + ${confirm}
      let s_phase = 1
    end
  else
    if s_phase eq 1
      if (s_pass eq 0) or (abs(s_delay - s_reference) gt ${agree} * abs(s_reference))
        let s_status = 2
        let s_phase = 9
      else
        let s_limit = ${pushout} * s_reference
        let s_lo = s_centre - s_width
        if s_lo lt s_floor
          let s_lo = s_floor
        end
        let s_offset = s_lo
        let s_phase = ${after_reference}
      end
    else
      if s_phase eq 2
        let s_lo_pass = s_pass
        let s_lo_margin = s_margin
        let s_lo_known = s_known
        if (s_pass eq 1) and (s_lo eq s_floor)
          let s_hi = s_lo
          let s_phase = 9
        else
          let s_hi = s_centre + s_width
          let s_offset = s_hi
          let s_phase = 3
        end
      else
        if s_phase eq 3
          let s_hi_pass = s_pass
          let s_hi_margin = s_margin
          let s_hi_known = s_known
        end
        if s_phase eq 4
          let s_lo_pass = s_pass
          let s_lo_margin = s_margin
          let s_lo_known = s_known
        end
        if s_phase eq 5
          * Illinois step: an end kept twice running has its margin halved
          if s_pass eq 1
            let s_hi = s_offset
            let s_hi_margin = s_margin
            let s_hi_known = s_known
            if s_last eq 2
              let s_lo_margin = s_lo_margin / 2
            end
            let s_last = 2
          else
            let s_lo = s_offset
            let s_lo_margin = s_margin
            let s_lo_known = s_known
            if s_last eq 1
              let s_hi_margin = s_hi_margin / 2
            end
            let s_last = 1
          end
        end

        * ENDS AND BISECTION
        if s_phase lt 5
          if (s_phase eq 4) and (s_lo_pass eq 1) and (s_lo eq s_floor)
            let s_hi = s_lo
            let s_phase = 9
          else
            if s_lo_pass ne s_hi_pass
              if s_lo_pass eq 1
                let s_status = 3
                let s_phase = 9
              else
                let s_phase = 5
              end
            else
              if (s_doublings ge ${doublings}) or (s_width ge ${widest})
                let s_status = 4
                let s_phase = 9
              else
                let s_doublings = s_doublings + 1
                let s_width = 2 * s_width
                if s_width gt ${widest}
                  let s_width = ${widest}
                end
                if s_lo_pass eq 1
                  let s_hi = s_lo
                  let s_hi_pass = 1
                  let s_hi_margin = s_lo_margin
                  let s_hi_known = s_lo_known
                  let s_lo = s_centre - s_width
                  if s_lo lt s_floor
                    let s_lo = s_floor
                  end
                  let s_offset = s_lo
                  let s_phase = 4
                else
                  let s_lo = s_hi
                  let s_lo_pass = 0
                  let s_lo_margin = s_hi_margin
                  let s_lo_known = s_hi_known
                  let s_hi = s_centre + s_width
                  let s_offset = s_hi
                  let s_phase = 3
                end
              end
            end
          end
        end
        * NEXT POINT IN THE BRACKET
        * False position on the margins when both ends have one of the right sign. An estimate
        * within half the resolution of an end is moved 0.45 of the resolution inside it, so the
        * next run can close the bracket. Two steps that together do not halve the bracket are
        * followed by a bisection, so the bracket halves at least every third run.
        if s_phase eq 5
          let s_width_now = s_hi - s_lo
          if s_width_now le ${resolution}
            let s_phase = 9
          else
            let s_offset = (s_lo + s_hi) / 2
            if s_moved ge 1
              if s_width_now gt s_width_before / 2
                let s_moved = s_moved + 1
              else
                let s_moved = 0
              end
            end
            if (s_moved lt 3) and (s_lo_known eq 1) and (s_hi_known eq 1) and (s_width_now gt 2 * ${resolution})
              if (s_lo_margin gt 0) and (s_hi_margin le 0)
                let s_offset = s_lo + s_width_now * s_lo_margin / (s_lo_margin - s_hi_margin)
                if s_offset lt s_lo + ${resolution} / 2
                  let s_offset = s_lo + 0.45 * ${resolution}
                end
                if s_offset gt s_hi - ${resolution} / 2
                  let s_offset = s_hi - 0.45 * ${resolution}
                end
                if s_moved eq 0
                  let s_moved = 1
                  let s_width_before = s_width_now
                end
              end
            end
          end
        end
      end
    end
  end
  if (s_phase lt 9) and (s_runs ge ${runs})
    let s_status = 5
    let s_phase = 9
  end
end
${release}
if s_status eq 0
  let s_neighbour = s_hi
end
echo "${key}_value = $$&s_hi" >> {results}
echo "${key}_reference = $$&s_reference" >> {results}
echo "${key}_status = $$&s_status" >> {results}
echo "${key}_runs = $$&s_runs" >> {results}
echo "${key}_doublings = $$&s_doublings" >> {results}
