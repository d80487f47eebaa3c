* mismatch run: {{ device }}, {{ corner }}, {{ temp }} C, {{ instances | length }} instances
{{ header }}
* First each gate is servoed so that its device carries the weak-inversion target times its
* W/L with the drain at a fixed VDS. A plain diode would move VDS with each draw, and DIBL
* would shrink the spread. Then the servo is opened and every gate sits at one strong-inversion VGS.
Vtarget target 0 dc {{ i_weak }}
Vgain gain 0 dc {{ servo_gain }}
Vbase base 0 dc {{ vgs_start }}
Vdrain drain 0 {{ polarity * vds }}
{% for inst in instances -%}
X{{ inst.name }} d{{ inst.name }} g{{ inst.name }} 0 0 sky130_fd_pr__{{ device }} W={{ inst.w }} L={{ inst.l }} nf=1
V{{ inst.name }} drain d{{ inst.name }} 0
B{{ inst.name }} g{{ inst.name }} 0 V = {{ polarity }} * (v(base) + v(gain) * (v(target) * {{ inst.scale }} - {{ polarity }} * i(V{{ inst.name }})))
{% endfor %}
.control
{% for inst in instances -%}
save v(g{{ inst.name }}) @m.x{{ inst.name }}.msky130_fd_pr__{{ device }}[gm] @m.x{{ inst.name }}.msky130_fd_pr__{{ device }}[id]
{% endfor -%}
dc vtarget {{ i_weak }} {{ i_weak }} {{ i_weak }}
write weak.raw
alter vgain dc = 0
dc vbase {{ vgs_strong }} {{ vgs_strong }} {{ vgs_strong }}
write strong.raw
.endc
.end
