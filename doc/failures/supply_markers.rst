Texts on the kit's text layer
=============================

The supply check's first read of the macro stopped on a marker standing twice: ``sub!``. The
markers of the supply paths are texts on the kit's text layer (63/0), where the kit's PCells
put their own device texts too (``sub!`` on every ptap1, ``well`` on every ntap1, ``dant`` on
the antenna diode).

A marker's name is the drawing leaf's cell name, a dot and a path point (``buffer.vdd.pin``),
and the check reads only texts of that form, so the kit's texts stay where its PCells put them.
