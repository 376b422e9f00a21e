* {{ benches | map(attribute="name") | join(", ") }} of {{ cell }} in {{ library }} at {{ corner }}
{% include "_bench.sp" %}
.option {{ options }}

.control
set num_threads=1
set numdgt=12
save {{ saved | join(' ') }}
{% for bench in benches %}

* {{ bench.name | upper }}
setplot const
echo BENCH {{ bench.name }}
{% with this = bench.context %}
{% include bench.template %}
{% endwith %}
{% endfor %}
quit
.endc
.end
