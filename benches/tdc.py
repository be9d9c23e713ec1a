import os
for k,v in os.environ.items():
    if "SPICE" in k or k=="HOME" or k.startswith("SIGNOFF"): print("#",k,v)
