"""Copy signoff's extraction of a drawn cell with the OTA's inner nets named for the benches' probes.

signoff names a flattened net x1_n, but the stability bench probes v(xbq.xa.xota.vcms) through
the biquad, which signoff does not rewrite. A local net called xota.vcms gives ngspice that
same full name. Usage: python3 scripts/pex_probes.py build/extracted/integrator.spice OUT
"""
import re
import sys

source, target = sys.argv[1], sys.argv[2]
text = open(source).read()
renamed, count = re.subn(r"(?<![\w.])xota_(\w+)", r"xota.\1", text)
open(target, "w").write(renamed)
print(f"{target}: {count} names of inner OTA nets rewritten")
