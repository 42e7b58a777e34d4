* {{ cell }}, rendered by python3 -m tankcells.build from design/hbvco.toml, do not edit
.subckt {{ cell }} {{ ports | join(' ') }}
{% for device in devices -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ '%g' % device.w_um }}u l={{ '%g' % device.l_um }}u ng={{ device.fingers }}
{% endfor -%}
{% for resistor in resistors -%}
X{{ resistor.name }} {{ resistor.plus }} {{ resistor.minus }} VSS rppd w={{ '%g' % resistor.width_um }}u l={{ '%g' % resistor.length_um }}u
{% endfor -%}
.ends {{ cell }}
