let mismatches = 0
{% for vector in this.vectors %}
{% for pin, level in vector.levels %}
alterparam start_{{ pin }}={{ level }}
alterparam end_{{ pin }}={{ level }}
{% endfor %}
reset
op
echo POINT {{ vector.index }}
{% for output, target in vector.targets %}
let out_{{ output }} = v({{ output }})
print out_{{ output }}
if abs(out_{{ output }} - {{ target }}) gt {{ this.tolerance }}
  let mismatches = mismatches + 1
end
{% endfor %}
echo END
destroy all
{% endfor %}
* A netlist that disagrees with its function is an input error, so no transient may follow it
if mismatches gt 0
  echo TRUTH TABLE MISMATCH
  quit
end
