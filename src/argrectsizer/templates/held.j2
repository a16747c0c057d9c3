{% macro held() -%}
* start with every node at 0 V, so that no operating point sets the inner nodes, and stop after the first window
let mark = window
set mark = "$&mark"
stop when time > $mark
tran $&step $&limit 0 $&step uic
let vheld = v(held)[0]

* settle each held voltage, then take a secant step on the held current
let windows = 1
let charge = 0
let since = 0
let count = 0
let h1 = 0
let h2 = 0
let h3 = 0
let guess = 0
let guessed = 0
let steps = 0
let done = 0
let vprior = 0
let gprior = 0
while done = 0
  let n = length(time)
  let q = integ(i(vhold))
  let held = (q[n-1] - charge)/(time[n-1] - since)
  let charge = q[n-1]
  let since = time[n-1]
  let count = count + 1
  let h1 = h2
  let h2 = h3
  let h3 = held
  echo held window $&windows at $&vheld V: $&held A
  let settled = 0
  let close = 0

  * Take the current as settled once three windows agree, because two can agree at the turn of a dip
  if count >= 3
    if abs(h3 - h2) <= {{ settle }}*abs(h3)
      if abs(h2 - h1) <= {{ settle }}*abs(h3)
        let settled = 1
        let close = 1
        let current = h3
      end
    end
  end

  * A current far below the target that keeps falling means a held voltage beyond the cell's reach, which
  * never settles, so step down on it
  if count >= {{ stuck_windows }}
    if h3 < h2
      if h2 < h1
        if h3 < {{ stuck_fraction }}*vheld/rload
          let settled = 1
          let current = h3
          echo falling far below the target at $&vheld V
        end
      end
    end
  end

  * or once two successive extrapolations of a geometric approach agree
  let extrapolated = 0
  if count >= 3
    if (h3 - h2)*(h2 - h1) > 0
      let ratio = (h3 - h2)/(h2 - h1)
      if ratio < {{ max_ratio }}
        let estimate = h3 + (h3 - h2)*ratio/(1 - ratio)
        let extrapolated = 1
        if settled = 0
          if guessed = 1
            if abs(estimate - guess) <= {{ settle }}*abs(estimate)
              let settled = 1
              let current = estimate
              if abs(estimate - h3) <= {{ release }}*abs(estimate)
                let close = 1
              end
              echo extrapolated $&estimate A at ratio $&ratio
            end
          end
        end
      end
    end
  end
  let guessed = extrapolated
  if extrapolated = 1
    let guess = estimate
  end

  * step the held voltage on a settled or extrapolated current, release only from a state close to it
  if settled = 1
    let vnow = vheld + current*rhold
    let target = vnow/rload
    let error = current - target
    echo settled at VOUT $&vnow V: $&current A, target $&target A
    if abs(error) <= {{ secant }}*target
      if close = 1
        let done = 1
      end
    else
      * The current falls about exponentially with VOUT, so the secant runs on its logarithm
      if current > 0
        let gap = ln(current/target)
        if steps = 0
          let move = gap*{{ first_slope_v }}
        else
          if gap = gprior
            let move = gap*{{ first_slope_v }}
          else
            let move = -gap*(vnow - vprior)/(gap - gprior)
          end
        end
      else
        let gap = 0
        let move = -{{ max_move }}
      end
      if abs(move) > {{ max_move }}
        let move = {{ max_move }}*move/abs(move)
      end
      let vprior = vnow
      let gprior = gap
      let vheld = vheld + move
      let steps = steps + 1
      alter vhold dc = $&vheld
      let count = 0
      let guessed = 0
    end
  end
  if done = 0
    if windows >= {{ max_windows }}
      echo steady: the held current did not settle on VOUT / load within {{ max_windows }} windows
      let done = 2
    else
      let windows = windows + 1
      let mark = windows*window
      delete all
      set mark = "$&mark"
      stop when time > $mark
      resume
    end
  end
end
{%- endmacro %}
