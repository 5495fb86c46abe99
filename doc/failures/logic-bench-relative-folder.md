# Logic bench: a relative run folder lost the images

`make logic-bench` passes the run folder as build/logic_bench, and the bench ran each vvp process inside a folder of its own with the image named by that relative path, so vvp could not open it and the bench failed before its first case. Sign-off gives an absolute folder and never met it. The bench now makes the run folder absolute before it builds anything.
