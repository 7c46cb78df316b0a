# {{ cell }} written by boxtune layout from {{ sizing_path }}, {{ "%.0f" | format(area) }} um2
drc off
snap internal

# leaf cells from their own scripts; cells that both hold are read once
gds noduplicates true
{% for path in reads %}
gds read {{ path }}
{% endfor %}
cellname create {{ cell }}
load {{ cell }}

# capacitor units
{% for name, generator, parameters in cells %}
set cells({{ name }}) [magic::gencell_makecell {{ generator }} {{ parameters }}]
{% endfor %}

# leaf cells and capacitor units, by origin
{% for reference, instance, x, y in instances %}
box values 0 0 0 0
getcell {{ reference }} child 0 0 parent {{ x }} {{ y }}
identify {{ instance }}
{% endfor %}

# sheet, straps and wires
{% for layer, x1, y1, x2, y2 in shapes %}
box values {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }}
paint {{ layer }}
{% endfor %}

# vias
{% for layer, x1, y1, x2, y2 in vias %}
box values {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }}
paint {{ layer }}
{% endfor %}

# ports
{% for text, layer, x1, y1, x2, y2 in labels %}
box values {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }}
label {{ text }} c {{ layer }}
port make {{ loop.index }}
{% endfor %}

select top cell
gds write {{ cell }}.gds
puts "gds written"
quit -noprompt
