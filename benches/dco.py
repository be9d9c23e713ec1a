import os,subprocess
for k,v in sorted(os.environ.items()):
    print("#",k,v)
print(subprocess.run("ls -la $SIGNOFF_DIR; pwd; ls -la ~; cat $SIGNOFF_DIR/.spiceinit", shell=True, capture_output=True, text=True).stdout)
