kind = "cells"
