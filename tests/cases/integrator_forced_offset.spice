* a forced offset current into the core side of out_p (core_p), past the offset trim's range, so that it stays in
* the gain search
iforced 0 xi.core_p dc 50u
