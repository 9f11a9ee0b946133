dnm search: {{ opened_cell }} at Vn pulses, holding Q {{ "low" if state == 0 else "high" }}
.include {{ header }}
.include {{ opened }}
* the default reltol reads the critical duration about 2% short
.option gmin=1e-15 reltol=1e-5{% if trtol %} trtol={{ trtol }}{% endif %}

.param vn=0 tn={{ ceiling }} span=1 rectangular=0 triangular=0 exponential=0
.param edge={{ "{%g*tn}" % edge }}

* supplies, bitlines precharged, word line off
Vvdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 0

* noise waveform, one shape at a time by its flag; the rectangle's tn is its width at half height
Vrectangular noise_1 0 pulse(0 {rectangular*vn} 0 {edge} {edge} {tn-edge} 1)
Vtriangular noise_2 noise_1 pwl(0 0 {tn/2} {triangular*vn} {tn} 0)
Bexponential noise noise_2 v = {exponential*vn}*(exp(-time/(5*{tn})) - exp(-time/{tn}))

* time points every hundredth of the pulse, so that the steps stay short while the noise drives the
* cell; a maximum step as short would take millions of steps over the settling time
Vgrid grid 0 pwl({% for point in range(points + 1) %} {{ "{%g*span*tn}" % (point / points) }} 0{% endfor %})
Rgrid grid 0 1

* series noise at both inverter inputs, raising the low node's gates and lowering the high node's
Eq gq q noise 0 {{ push }}
Eqb gqb qb noise 0 {{ -push }}
Xdut bl blb wl q qb vdd 0 gq gqb {{ opened_cell }}

.nodeset v(q)={{ "{%d*vdd}" % state }} v(qb)={{ "{%d*vdd}" % (1 - state) }}
{#- One transient at the duration factor dnm_tn. It leaves dnm_outcome at 0 when the cell held, 1
    when it flipped and 2 when neither state was reached by the end. Vectors made in the transient's
    plot are gone once it is destroyed, so the end level crosses over in a string variable. #}
{% macro trial(pulse, export) %}
alterparam tn = $&dnm_tn
reset
let dnm_stop = {{ pulse.length + settle }} * dnm_tn
if dnm_stop < {{ shortest }}
  let dnm_stop = {{ shortest }}
end
let dnm_step = dnm_tn / 50
let dnm_max = dnm_stop / 200
tran $&dnm_step $&dnm_stop 0 $&dnm_max
let dnm_split = {{ push }} * (v(q) - v(qb))
let dnm_last = dnm_split[length(dnm_split) - 1]
set dnm_final = "$&dnm_last"
{% if export %}
if dnm_last > {{ half }}
  wrdata {{ pulse.name }}_{$dnm_index}.txt v(noise) v(q) v(qb)
end
{% endif %}
setplot const
destroy all
let dnm_transients = dnm_transients + 1
let dnm_end = $dnm_final
let dnm_outcome = 2
if dnm_end > {{ half }}
  let dnm_outcome = 1
end
if dnm_end < -{{ half }}
  let dnm_outcome = 0
end
{% endmacro %}

.control
set num_threads=1
let dnm_tn = {{ ceiling }}
let dnm_transients = 0
{% for pulse in shapes %}

* {{ pulse.name }} pulses
alterparam rectangular = {{ 1 if pulse.name == "rectangular" else 0 }}
alterparam triangular = {{ 1 if pulse.name == "triangular" else 0 }}
alterparam exponential = {{ 1 if pulse.name == "exponential" else 0 }}
alterparam span = {{ pulse.driven }}

* sub-SNM amplitudes, which must hold for the longest pulse. ngspice takes a list of one value for a
* scalar, which cannot be indexed, so every list ends in a pad that the loops leave out.
compose dnm_factors values {{ factors | join(" ") }} 0
compose dnm_levels values {{ checks[pulse.name] | join(" ") }} 0
let dnm_c = 0
while dnm_c < length(dnm_levels) - 1
  let dnm_factor = dnm_factors[dnm_c]
  let dnm_amplitude = dnm_levels[dnm_c]
  alterparam vn = $&dnm_amplitude
  let dnm_tn = {{ ceiling }}
{{ trial(pulse, false) | indent(2, true) }}
  set dnm_word = undecided
  if dnm_outcome = 0
    set dnm_word = held
  end
  if dnm_outcome = 1
    set dnm_word = flipped
  end
  echo "check {{ pulse.name }} $&dnm_factor $&dnm_amplitude $dnm_word" >> {{ results }}
  let dnm_c = dnm_c + 1
end

* critical duration at each amplitude: both ends of the bracket, then a logarithmic bisection
compose dnm_amplitudes values {{ amplitudes[pulse.name] | join(" ") }} 0
let dnm_k = 0
while dnm_k < length(dnm_amplitudes) - 1
  let dnm_amplitude = dnm_amplitudes[dnm_k]
  set dnm_index = "$&dnm_k"
  alterparam vn = $&dnm_amplitude
  let dnm_lo = {{ floor }}
  let dnm_hi = {{ ceiling }}
  set dnm_status = critical
  let dnm_tn = dnm_hi
{{ trial(pulse, true) | indent(2, true) }}
  if dnm_outcome = 0
    set dnm_status = no_flip
  end
  if dnm_outcome = 2
    set dnm_status = undecided
  end
  if dnm_outcome = 1
    let dnm_tn = dnm_lo
{{ trial(pulse, false) | indent(4, true) }}
    if dnm_outcome = 1
      set dnm_status = floor
    end
    if dnm_outcome = 2
      set dnm_status = undecided
    end
    if dnm_outcome = 0
      let dnm_b = 0
      while dnm_b < {{ bisections }}
        let dnm_tn = sqrt(dnm_lo * dnm_hi)
{{ trial(pulse, true) | indent(8, true) }}
        if dnm_outcome = 2
          set dnm_status = undecided
          break
        end
        if dnm_outcome = 1
          let dnm_hi = dnm_tn
        end
        if dnm_outcome = 0
          let dnm_lo = dnm_tn
        end
        let dnm_b = dnm_b + 1
      end
    end
  end
  echo "search {{ pulse.name }} $&dnm_k $&dnm_amplitude $dnm_status $&dnm_lo $&dnm_hi" >> {{ results }}
  let dnm_k = dnm_k + 1
end
echo "end {{ pulse.name }}" >> {{ results }}
{% endfor %}
echo "done $&dnm_transients" >> {{ results }}
.endc
.end
