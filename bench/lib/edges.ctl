* ------------------------------------------------------------------------------
* edges.ctl : rising edges of v(hit) within a time window
* ------------------------------------------------------------------------------
* Reads the variables edge_from and edge_to (s) and the vectors v(hit),
* v(avdd) and v(agnd) of the current plot. Sets edge_count, and edge_valid
* to 0 when hit is already high at the start of the window, the window holds
* under two points or the plot has no v(hit), since no count is then true.
* Thresholds at 30 and 70 % of the local rails keep a slow edge from counting
* twice, and follow ripple on AVDD.

let edge_v = 0
let edge_v = (v(hit) - v(agnd))/(v(avdd) - v(agnd))
let edge_t = time
let edge_n = length(edge_v)
let edge_i = 0
let edge_c = 0
let edge_s = -1
let edge_ok = 1
let edge_seen = 0
while edge_i < edge_n
  if edge_t[edge_i] >= $edge_from
    if edge_t[edge_i] <= $edge_to
      let edge_seen = edge_seen + 1
      if edge_s < 0
        let edge_s = 0
        if edge_v[edge_i] > 0.5
          let edge_s = 1
          let edge_ok = 0
        end
      else
        if edge_s = 0
          if edge_v[edge_i] > 0.7
            let edge_c = edge_c + 1
            let edge_s = 1
          end
        else
          if edge_v[edge_i] < 0.3
            let edge_s = 0
          end
        end
      end
    end
  end
  let edge_i = edge_i + 1
end
if edge_seen < 2
  let edge_ok = 0
end
set edge_count = "$&edge_c"
set edge_valid = "$&edge_ok"
