(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "{{ design }}")
 (PROGRAM "lowvolt")
 (DIVIDER {{ divider }})
{% for key, value in header %}
 ({{ key }} {{ value }})
{% endfor %}
 (TIMESCALE {{ timescale }})
{% for cell in cells %}
 (CELL
  (CELLTYPE "{{ cell.celltype }}")
  (INSTANCE{{ (" " ~ cell.instance) if cell.instance else "" }})
  (DELAY
   (ABSOLUTE
{% for e in cell.entries %}
{% if e.cond %}
    (COND {{ e.cond }}
     ({{ e.kind }} {{ e.src }} {{ e.dst }} {{ e.values|triples }}))
{% else %}
    ({{ e.kind }} {{ e.src }} {{ e.dst }} {{ e.values|triples }})
{% endif %}
{% endfor %}
   )
  )
 )
{% endfor %}
)
