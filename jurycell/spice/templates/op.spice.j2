* plain operating point of sized devices, {{ corner }} at {{ temperature }} C
.lib {{ library }} {{ corner }}
.temp {{ temperature }}
{% for d in devices %}
X{{ d.name }} d_{{ d.name }} g_{{ d.name }} s_{{ d.name }} b_{{ d.name }} sky130_fd_pr__{{ d.model }} w={{ d.w }} l={{ d.l }} nf=1 m={{ d.m }}
Vd_{{ d.name }} d_{{ d.name }} 0 {{ d.vd }}
Vg_{{ d.name }} g_{{ d.name }} 0 {{ d.vg }}
Vs_{{ d.name }} s_{{ d.name }} 0 {{ d.vs }}
Vb_{{ d.name }} b_{{ d.name }} 0 {{ d.vb }}
{% endfor %}
.save all{% for d in devices %}{% for p in ("vth", "gm", "gds") %} @m.x{{ d.name }}.msky130_fd_pr__{{ d.model }}[{{ p }}]{% endfor %}{% endfor %}

.op
.end
