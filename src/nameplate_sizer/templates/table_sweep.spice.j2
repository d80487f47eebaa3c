* gm/ID table sweep: {{ device }}, {{ corner }}, {{ temp }} C
{{ header }}
{% for inst in instances -%}
X{{ inst.name }} d{{ inst.name }} g 0 b sky130_fd_pr__{{ device }} W={{ inst.w }} L={{ inst.l }} nf=1
V{{ inst.name }} d d{{ inst.name }} 0
H{{ inst.name }} o{{ inst.name }} 0 V{{ inst.name }} 1
{% endfor -%}
Vd d 0 0
Vg g 0 dc 0 ac 1
Vb b 0 0

.control
save v(g) v(d) v(b)
{% for inst in instances -%}
save{% for q in quantities %} @m.x{{ inst.name }}.msky130_fd_pr__{{ device }}[{{ q }}]{% endfor %}
{% endfor %}
{% for vsb in vsb_values -%}
alter vb dc = {{ vsb }}
dc vg {{ vgs_start }} {{ vgs_stop }} {{ vgs_step }} vd {{ vds_start }} {{ vds_stop }} {{ vds_step }}
write sweep{{ loop.index0 }}.raw
{% endfor %}
delete all
alter vb dc = 0
alter vd dc = {{ noise_vds }}
set appendwrite
foreach vgs {{ noise_vgs | join(" ") }}
  alter vg dc = $vgs
{% for inst in instances %}  noise v(o{{ inst.name }}) vg lin 2 {{ noise_low_hz }} {{ noise_high_hz }}
  setplot previous
  write noise.raw onoise_spectrum
  destroy all
{% endfor -%}
end
.endc
.end
